#!/usr/bin/env python3
"""Model bench: the timed model's parameters from block benches, its read time in Icarus, and the whole core's."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from statistics import NormalDist

import numpy as np

import kt_access as access
import kt_drive as drive
import kt_wave as wave
import write_time_post

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "koktail_model.sv"
TESTBENCH = ROOT / "benches" / "model_tb.sv"
PARAMETERS = ROOT / "model" / "params"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

SUPPLIES = {"LOW": 1.08, "NOMINAL": 1.20, "HIGH": 1.32}
ZEROS, ONES = 5, 10
WRITTEN_ROW = 0
WRITTEN_BITS = (0, 15)
RETAIN_START, RETAIN_TOP, RETAIN_STEP, RETAIN_FLOOR = 0.85, 0.50, 0.005, 0.05
RETAIN_SAMPLES, RETAIN_SEED = 40, 1
SWEEP_START, SWEEP_STEP, SWEEP_BEYOND = -0.05, 0.005, 0.15
MACRO_BITS, MACRO_YIELD, SIGMA_CONFIDENCE = 256, 0.999, 0.95
UPDATE = "MODEL_PARAMS_UPDATE"

# ngspice says so in its log, though it may still exit with 0
FAILED = re.compile(r"(?im)^\s*error\b|timestep too small|simulation\(s\) aborted|^\s*fatal|cannot open|could not find")
TB_FAILED = re.compile(r"(?im)^\s*(warning|error|fatal)\b")


class BenchError(Exception):
    """A simulation that failed or printed an error."""


# cycles

def model_cycles():
    """The model's run in Icarus: both words written over their inverse, then read alternately; only the last
    three reads are timed."""
    return [("write", ZEROS, 0), ("write", ONES, 0xFFFF),
            ("read", ZEROS, 0), ("read", ONES, 0xFFFF), ("read", ZEROS, 0), ("read", ONES, 0xFFFF),
            ("idle", ONES, 0xFFFF)]


# The whole-core reads write no cell, so their step may grow to 0.5 ns between edges, as read_mc's does; the
# 0.1 ns limit of the other decks is for a written cell's flip. At tt the read path's times moved by at most
# 1.9 ps against 0.1 ns, less than 0.1 ns moved them against 0.05 ns (4.5 ps).
READ_STEP = 0.5e-9


def read_cycles():
    """Reads of the whole-core read bench, on states set by .ic; the first is not timed."""
    return [("read", ZEROS, 0), ("read", ONES, 0xFFFF), ("read", ZEROS, 0), ("idle", ZEROS, 0)]


def write_cycles():
    """A single 1 over zeros at each end of the row; the second write also clears the first 1."""
    return [*(("write", WRITTEN_ROW, 1 << bit) for bit in WRITTEN_BITS), ("idle", WRITTEN_ROW, 0)]


def plan_words(cycles):
    """One word a cycle for the Icarus testbench: CE, WE, A[3:0] and DIN[15:0] from the top bit down."""
    levels = drive.levels(cycles)
    words = []
    for index in range(len(cycles)):
        word = levels["ce"][index] << 21 | levels["we"][index] << 20
        word |= sum(levels[f"a{bit}"][index] << (16 + bit) for bit in range(4))
        word |= sum(levels[f"din{bit}"][index] << bit for bit in range(drive.BITS))
        words.append(word)
    return words


# netlists

def array_is_flat(netlist):
    """True where the netlist's kt_array is the extracted, flat one (x1/n written x1_n)."""
    match = re.search(r"(?ims)^\.subckt\s+kt_array\b(.*?)^\.ends", netlist)
    if match is None:
        raise BenchError("the netlist holds no kt_array")
    return re.search(r"\bxr0_xc0_q\b", match.group(1), re.IGNORECASE) is not None


def periphery_is_extracted(netlist):
    """True where the netlist's koktail_periphery is the extracted one, which holds no subcircuit instance."""
    match = re.search(r"(?ims)^\.subckt\s+koktail_periphery\b(.*?)^\.ends", netlist)
    if match is None:
        raise BenchError("the netlist holds no koktail_periphery")
    return re.search(r"(?im)^x\S*\s.*\bkt_phase\s*$", match.group(1)) is None


def cell_node(instance, row, bit, node, flat):
    return f"{instance}.xr{row}_xc{bit}_{node}" if flat else f"{instance}.xr{row}.xc{bit}.{node}"


def array_states(words, flat, instance="xarray"):
    """.ic lines that set Q of every cell of the array: {word: value}, other words 0."""
    return [f".ic v({cell_node(instance, row, bit, 'q', flat)})={'{vdd}' if words.get(row, 0) >> bit & 1 else 0}"
            for row in range(drive.WORDS) for bit in range(drive.BITS)]


def prologue(environment, supply, include):
    """The corner's header and cells, the kit's standard cells, the supply point and our hand-written level."""
    return [
        f".include {environment['SIGNOFF_NETLIST']}",
        f".include {STANDARD_CELLS}",
        f".param vdd={supply:.3f}",
        f".include {ROOT / include}",
        "",
    ]


def read_deck(environment, supply, flat, raw="read.raw"):
    """The whole core, the array and the periphery as the netlist gives them, reading the word of ones and the
    word of zeros in turn."""
    cycles = read_cycles()
    body = [
        *prologue(environment, supply, "netlist/koktail_core.spice"),
        *drive.running(cycles),
        "",
        "* the word of ones and the word of zeros; every other cell holds 0",
        *array_states({ONES: 0xFFFF}, flat),
    ]
    saved = ["clk", *(f"dout{bit}" for bit in range(drive.BITS)), f"rwl{ZEROS}", f"rwl{ONES}"]
    return drive.deck(f"koktail model: whole-core read at {supply:.2f} V", "model_bench.py", body, drive.stop_time(cycles),
                      saved, raw, include=environment["SIGNOFF_HEADER"], max_step=READ_STEP,
                      well=ROOT / "netlist" / "kt_vwl_well.spice")


def write_deck(environment, supply, raw="write.raw"):
    cycles = write_cycles()
    body = [
        *prologue(environment, supply, "netlist/koktail_slices.spice"),
        *drive.running(cycles, "koktail_write1", "one-row slice of the core, without its sense stages", outputs=False),
        "",
        "* the row starts at 0",
        *drive.cell_states({WRITTEN_ROW: 0}, "xcore"),
    ]
    saved = ["clk", f"xcore.wwl{WRITTEN_ROW}", f"xcore.tail{WRITTEN_ROW}", f"xcore.xr{WRITTEN_ROW}.vt"]
    saved += [f"xcore.xr{WRITTEN_ROW}.xc{bit}.q" for bit in range(drive.BITS)]
    return drive.deck(f"koktail model: write path at {supply:.2f} V", "model_bench.py", body, drive.stop_time(cycles),
                      saved, raw, include=environment["SIGNOFF_HEADER"])


def retention_levels():
    """0.85 V, then RETAIN_TOP down to RETAIN_FLOOR in RETAIN_STEP."""
    count = int(round((RETAIN_TOP - RETAIN_FLOOR) / RETAIN_STEP)) + 1
    return [RETAIN_START, *(round(RETAIN_TOP - index * RETAIN_STEP, 3) for index in range(count))]


def curve_name(level):
    return f"ncurve_{level * 1e3:.0f}.txt"


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections in place of the plain ones, and our own seed."""
    lines, swapped = [], 0
    for line in text.splitlines():
        match = re.fullmatch(r"(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*", line, re.IGNORECASE)
        if match:
            section = match.group(3)
            line = match.group(1) + (section if section.endswith("_mismatch") else f"{section}_mismatch")
            swapped += match.group(2).lower() == "moslv"
        elif re.match(r"(?i)\.option\b", line):
            line = re.sub(r"(?i)\bseed\s*=\s*\d+\s*", "", line).rstrip()
            line = f"{line} seed={seed}" if line.lower() != ".option" else f".option seed={seed}"
        lines.append(line)
    if swapped != 1:
        raise BenchError("the corner's header loads no sg13_lv models from cornerMOSlv.lib")
    if not any(re.search(rf"\bseed={seed}\b", line) for line in lines):
        raise BenchError("the corner's header has no .option line to carry the seed")
    return "\n".join(lines) + "\n"


def retention_deck(environment, header):
    """RETAIN_SAMPLES copies of the cell of benches/hold_margin.sp, each drawing its own mismatch, with their Q
    nodes swept together at each level of VDDA."""
    text = (ROOT / "benches" / "hold_margin.sp").read_text()
    circuit = text.split("\n* N-curve", 1)[0].splitlines()[1:]
    cells = [line for line in circuit if line.split()[:1] == ["xcell"]]
    if len(cells) != 1 or not any(line.split()[:1] == ["vvdda"] for line in circuit):
        raise BenchError("benches/hold_margin.sp no longer holds one xcell on a source vvdda")
    copies = []
    for sample in range(RETAIN_SAMPLES):
        copies += [cells[0].replace("xcell", f"xcell{sample}", 1), f"vq{sample} q xcell{sample}.q 0"]
    circuit = [line for line in circuit if line not in cells]
    currents = " ".join(f"i(vq{sample})" for sample in range(RETAIN_SAMPLES))
    loop = []
    for level in retention_levels():
        loop += [f"alter vvdda dc={level:.3f}", f"dc vq {SWEEP_START:.3f} {level + SWEEP_BEYOND:.3f} {SWEEP_STEP * 1e3:g}m",
                 f"wrdata {curve_name(level)} {currents}"]
    return [
        "koktail model: N-curves of mismatched cells, VDDA swept down",
        "* Generated by benches/model_bench.py from benches/hold_margin.sp.",
        f".include {header}",
        f".include {environment['SIGNOFF_NETLIST']}",
        f".param vret={RETAIN_START:.3f}",
        *circuit,
        "",
        "* cells under test, each with an ammeter on Q",
        "vq q 0 0",
        *copies,
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "* VDDA moves by alter, not alterparam, because reset parses the kit's mismatch library again (about 4 s).",
        *loop,
        "rusage time",
        ".endc",
        ".end",
    ]


# measurements

def open_time(waves, supply, rises, cycles, net="rwl"):
    """The longest time from CLK rising at 50% to the opened wordline at 50%."""
    time, longest = waves["time"], None
    for index, (kind, word, _) in enumerate(cycles):
        if kind == "idle":
            continue
        opened = wave.first_crossing(time, wave.vector(waves, f"{net}{word}"), supply / 2, 1, rises[index], rises[index + 1])
        if opened is None:
            raise wave.WaveError(f"{kind} of word {word} in cycle {index}: {net.upper()} did not open")
        taken = opened - rises[index]
        longest = taken if longest is None else max(longest, taken)
    if longest is None:
        raise wave.WaveError("no access in the run")
    return longest


def close_time(waves, supply, rises, cycles, net="wwl"):
    """The longest time from CLK falling at 50% to the wordline of a write below 10%."""
    time, longest = waves["time"], None
    falls = wave.crossings(time, wave.vector(waves, "clk"), supply / 2, -1)
    for index, (kind, word, _) in enumerate(cycles):
        if kind != "write":
            continue
        inside = falls[(falls > rises[index]) & (falls < rises[index + 1])]
        if not inside.size:
            raise wave.WaveError(f"write in cycle {index}: CLK did not fall")
        fall = float(inside[0])
        closed = wave.first_crossing(time, wave.vector(waves, f"{net}{word}"), 0.1 * supply, -1, fall, rises[index + 1])
        if closed is None:
            raise wave.WaveError(f"write of word {word} in cycle {index}: {net.upper()} did not fall below 10%")
        longest = closed - fall if longest is None else max(longest, closed - fall)
    if longest is None:
        raise wave.WaveError("no write in the run")
    return longest


def read_path(waves, supply, cycles):
    """(CLK to RWL, RWL to the slowest DOUT) of the whole-core read, in s; a wrong read fails."""
    rises = access.clock_edges(waves, supply, cycles)
    errors = access.read_errors(waves, supply, rises, cycles)
    if errors:
        raise wave.WaveError(f"the whole-core read read {errors} bits wrong")
    return open_time(waves, supply, rises, cycles), access.read_access(waves, supply, rises, cycles)


def write_path(waves, supply, cycles):
    """(WWL to Q, CLK falling to WWL off) of the write-path bench, in s; a failed write fails."""
    rises = access.clock_edges(waves, supply, cycles)
    slowest, errors, _ = write_time_post.write_times(waves, supply, rises, cycles, WRITTEN_ROW)
    if errors:
        raise wave.WaveError(f"the write-path bench left {errors} cells unwritten")
    return slowest, close_time(waves, supply, rises, cycles, net="xcore.wwl")


def held_signs(current):
    """Signs of an N-curve's points; a point at exactly zero takes the sign before it."""
    signs = np.sign(np.asarray(current, dtype=float))
    for index in range(1, signs.size):
        if signs[index] == 0:
            signs[index] = signs[index - 1]
    return signs


def zero_crossings(current):
    """Sign changes of an N-curve."""
    if np.asarray(current).size < 2 or not np.all(np.isfinite(current)):
        raise wave.WaveError("an N-curve needs two or more finite points")
    signs = held_signs(current)
    signs = signs[signs != 0]
    return int(np.count_nonzero(signs[1:] != signs[:-1]))


def read_curves(path, count):
    """(Q, currents with one column a cell) of an ngspice wrdata file with one scale and vector names."""
    path = Path(path)
    if not path.is_file():
        raise wave.WaveError(f"{path}: no such N-curve")
    rows = path.read_text(errors="replace").split("\n")
    names = rows[0].lower().split()
    if names != ["v-sweep", *(f"i(vq{sample})" for sample in range(count))]:
        raise wave.WaveError(f"{path}: the columns are not the sweep and i(vq0) to i(vq{count - 1})")
    try:
        table = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise wave.WaveError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != count + 1:
        raise wave.WaveError(f"{path}: not {count + 1} columns of points")
    return table[:, 0], table[:, 1:]


def check_sweep_end(sweep, current):
    """The last zero of an N-curve must lie well inside the sweep, or a stored 1 may lie beyond it."""
    signs = held_signs(current)
    changes = np.nonzero(signs[1:] * signs[:-1] < 0)[0]
    if changes.size and sweep[-1] - sweep[changes[-1]] < SWEEP_BEYOND / 3:
        raise wave.WaveError(f"an N-curve crosses zero near {sweep[changes[-1]]:.3f} V, too close to the end of its sweep")


def retention_voltage(curves):
    """The lowest level, going down from the first, above which every N-curve of one cell crosses zero three
    times. curves is [(VDDA, current)] in the order swept."""
    levels = [level for level, _ in curves]
    if not levels or levels != sorted(levels, reverse=True):
        raise wave.WaveError("the N-curves are not swept downward")
    lowest = None
    for level, current in curves:
        if zero_crossings(current) != 3:
            break
        lowest = level
    else:
        raise wave.WaveError(f"the cell is still bistable at {levels[-1]:.3f} V, the end of the sweep")
    if lowest is None:
        raise wave.WaveError(f"the cell is not bistable at {levels[0]:.3f} V")
    return lowest


def sigma_factor(count, confidence=SIGMA_CONFIDENCE):
    """The factor that takes a sample sigma of count values to its upper confidence bound, from the chi-square
    quantile by the Wilson-Hilferty approximation."""
    if count < 10:
        raise wave.WaveError(f"{count} samples are too few for a sigma")
    freedom = count - 1
    spread = math.sqrt(2 / (9 * freedom))
    quantile = freedom * (1 - 2 / (9 * freedom) + NormalDist().inv_cdf(1 - confidence) * spread) ** 3
    return math.sqrt(freedom / quantile)


def cell_sigmas(bits=MACRO_BITS, macro_yield=MACRO_YIELD):
    """Sigmas above the mean at which one cell in bits fails in 1 - macro_yield of macros."""
    return NormalDist().inv_cdf(macro_yield ** (1 / bits))


def retention_rule(levels):
    """(V_RETAIN, statistics) from each sample's lowest bistable VDDA. The worst cell needs the highest VDDA, so
    the level is the mean plus cell_sigmas() upper-bound sigmas, never below the highest sample, rounded up to
    1 mV."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 10 or not np.all(np.isfinite(levels)):
        raise wave.WaveError(f"{levels.size} finite sample levels; 10 or more are needed")
    mean, sigma = float(levels.mean()), float(levels.std(ddof=1))
    if not sigma > 0:
        raise wave.WaveError("every sample lost bistability at the same level, so mismatch did not act")
    bound = sigma * sigma_factor(levels.size)
    level = max(mean + cell_sigmas() * bound, float(levels.max()))
    statistics = {"mean": mean, "sigma": sigma, "sigma_bound": bound, "lowest": float(levels.min()),
                  "highest": float(levels.max()), "count": int(levels.size)}
    return math.ceil(round(level * 1e3, 6)) / 1e3, statistics


def retention_note(statistics):
    """Comment lines that state the rule beside V_RETAIN."""
    return [
        f"V_RETAIN: {statistics['count']} mismatch N-curves of the schematic cell (the kit's mismatch models, seed "
        f"{RETAIN_SEED}), VDDA {RETAIN_START:.2f} V and then {RETAIN_TOP:.2f} V down in {RETAIN_STEP * 1e3:g} mV steps.",
        f"Each sample's lowest bistable VDDA: mean {statistics['mean']:.4f} V, sigma {statistics['sigma'] * 1e3:.1f} mV, "
        f"{statistics['lowest']:.3f} to {statistics['highest']:.3f} V.",
        f"V_RETAIN = mean + {cell_sigmas():.2f} x {statistics['sigma_bound'] * 1e3:.1f} mV, rounded up to 1 mV and never below the "
        "highest sample.",
        f"{cell_sigmas():.2f} sigma leaves {MACRO_BITS} cells intact in {MACRO_YIELD:.1%} of macros, and "
        f"{statistics['sigma_bound'] * 1e3:.1f} mV is the {SIGMA_CONFIDENCE:.0%} upper bound of sigma from {statistics['count']} samples.",
    ]


def committed_level(path):
    """V_RETAIN of a parameter file in model/params."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such parameter file")
    found = re.findall(r"(?m)^\s*\.V_RETAIN\(\s*([0-9.eE+-]+)\s*\)", path.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} V_RETAIN entries, one expected")
    return float(found[0])


def stale_level(corner, derived, committed):
    """A message where the committed V_RETAIN is not the one derived, else None. The level is deterministic
    (fixed seed, same netlist), so any difference means that model/params is stale."""
    if committed is not None and abs(committed - derived) < 5e-4:
        return None
    told = "no committed level" if committed is None else f"the committed level is {committed:.3f} V"
    return f"this run derives V_RETAIN = {derived:.3f} V at {corner}, {told}; run make model-params"


def parse_testbench(text):
    """(rising CLK edges, RWL rises, DOUT changes as (time, bits from bit 15 down), end) of the Icarus log, in ns."""
    edges, opened, changes, end = [], [], [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("edge", "rwl", "dout", "end"):
            continue
        try:
            when = float(fields[1])
        except (IndexError, ValueError):
            raise wave.WaveError(f"garbled line in the testbench log: {line!r}") from None
        if fields[0] == "edge":
            edges.append(when)
        elif fields[0] == "rwl":
            opened.append(when)
        elif fields[0] == "end":
            end = when
        elif len(fields) != 3 or not re.fullmatch(r"[01xz]{16}", fields[2].lower()):
            raise wave.WaveError(f"garbled DOUT in the testbench log: {line!r}")
        else:
            changes.append((when, fields[2].lower()))
    if end is None:
        raise wave.WaveError("the testbench log has no end")
    return edges, opened, changes, end


def model_read(text, cycles):
    """(longest time from RWL rising to a DOUT bit taking its read value in ns, bits read wrong) of the model.
    Only reads that follow a read of other data are timed, and only the bits that change."""
    edges, opened, changes, end = parse_testbench(text)
    if len(edges) != len(cycles):
        raise wave.WaveError(f"{len(edges)} rising CLK edges in the testbench log, {len(cycles)} expected")
    bounds = [*edges[1:], end]
    longest, errors, previous = None, 0, None
    for index, (kind, word, expected) in enumerate(cycles):
        if kind != "read":
            continue
        start, stop = edges[index], bounds[index]
        rises = [when for when in opened if start <= when < stop]
        if not rises:
            raise wave.WaveError(f"read of word {word} in cycle {index}: the model's RWL did not rise")
        inside = [(when, bits) for when, bits in changes if rises[0] <= when < stop]
        for bit in range(drive.BITS):
            wanted = "1" if expected >> bit & 1 else "0"
            if previous is not None and (expected ^ previous) >> bit & 1:
                taken = next((when for when, bits in inside if bits[15 - bit] == wanted), None)
                if taken is None:
                    raise wave.WaveError(f"read of word {word} in cycle {index}: DOUT{bit} never took its value")
                longest = taken - rises[0] if longest is None else max(longest, taken - rises[0])
            final = [bits for when, bits in changes if when < stop]
            errors += not final or final[-1][15 - bit] != wanted
        previous = expected
    if longest is None:
        raise wave.WaveError("no timed read in the testbench log")
    return longest, errors


def error_percent(model, reference):
    if not reference > 0:
        raise wave.WaveError(f"reference read time {reference} is not positive")
    return abs(model - reference) / reference * 100


def parameter_text(corner, values, origin, retention=()):
    """The model's parameter override list, one .NAME(value) a line, after comment lines saying where it came from.
    The lines of retention go just above V_RETAIN."""
    names = ["VDD", "T_OPEN", "T_READ", "T_WRITE", "T_CLOSE"]
    missing = [f"{name}_{point}" for name in names for point in SUPPLIES if f"{name}_{point}" not in values]
    missing += [] if "V_RETAIN" in values else ["V_RETAIN"]
    if missing:
        raise BenchError(f"parameters missing: {', '.join(missing)}")
    entries = [f'.CORNER("{corner}")']
    entries += [f".{name}_{point}({values[f'{name}_{point}']:.4f})" for name in names for point in SUPPLIES]
    entries.append("\n".join([*(f"// {line}" for line in retention), f".V_RETAIN({values['V_RETAIN']:.3f})"]))
    comments = ["// Generated by benches/model_bench.py, the command of bench model in signoff/koktail.toml.",
                *(f"// {line}" for line in origin)]
    return "\n".join([*comments, ",\n".join(entries), ""])


# runs

def simulate(folder, name, lines):
    """Runs one deck in the run folder and returns its log text; any failure raises. The deck writes {name}.raw
    if it writes a raw file, and an old one is removed first."""
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    for old in (log, folder / f"{name}.raw"):
        old.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name], cwd=folder,
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    text = log.read_text(errors="replace") if log.is_file() else ""
    found = FAILED.search(text + done.stderr)
    if done.returncode != 0 or found or not text:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


def run_testbench(folder, parameters_file, cycles, supply):
    (folder / "model_plan.hex").write_text("".join(f"{word:06x}\n" for word in plan_words(cycles)))
    compiled = folder / "model_tb.vvp"
    steps = [
        ["iverilog", "-g2012", "-o", str(compiled), "-I", str(parameters_file.parent), f'-DPARAMETERS="{parameters_file.name}"',
         str(MODEL), str(TESTBENCH)],
        ["vvp", "-n", str(compiled), "+plan=model_plan.hex", f"+cycles={len(cycles)}", f"+supply={supply:.4f}"],
    ]
    output = ""
    for step in steps:
        done = subprocess.run(step, cwd=folder, capture_output=True, text=True)
        output += done.stdout + done.stderr
        (folder / "model_tb.log").write_text(output)
        if done.returncode != 0 or TB_FAILED.search(done.stdout + done.stderr):
            raise BenchError(f"{Path(step[0]).name} failed; see {folder / 'model_tb.log'}")
    return output


def environment_of(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    environment = environment_of(["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS",
                                  "SIGNOFF_TEMP", "SIGNOFF_VDD"])
    folder, corner, supply = Path(environment["SIGNOFF_DIR"]), environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"])
    if not re.fullmatch(r"\w+", corner):
        raise BenchError(f"corner name {corner!r} cannot name a file")
    for needed in (MODEL, TESTBENCH, STANDARD_CELLS, Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])):
        if not needed.is_file():
            raise BenchError(f"{needed}: no such file")
    netlist = Path(environment["SIGNOFF_NETLIST"]).read_text(errors="replace")
    flat = array_is_flat(netlist)
    extracted = periphery_is_extracted(netlist)

    # block benches at the three supplies
    values = {}
    for point, level in SUPPLIES.items():
        read, write = f"read_{point.lower()}", f"write_{point.lower()}"
        simulate(folder, read, read_deck(environment, level, flat, f"{read}.raw"))
        opening, reading = read_path(wave.read_raw(folder / f"{read}.raw"), level, read_cycles())
        simulate(folder, write, write_deck(environment, level, f"{write}.raw"))
        writing, closing = write_path(wave.read_raw(folder / f"{write}.raw"), level, write_cycles())
        values.update({f"VDD_{point}": level, f"T_OPEN_{point}": opening * 1e9, f"T_READ_{point}": reading * 1e9,
                       f"T_WRITE_{point}": writing * 1e9, f"T_CLOSE_{point}": closing * 1e9})
        print(f"block benches at {level:.2f} V done", file=sys.stderr)

    # retention level from mismatched cells
    for level in retention_levels():
        (folder / curve_name(level)).unlink(missing_ok=True)
    header = folder / "mismatch_header.spice"
    header.write_text(mismatch_header(Path(environment["SIGNOFF_HEADER"]).read_text(errors="replace"), RETAIN_SEED))
    simulate(folder, "retention", retention_deck(environment, header.resolve()))
    curves = {level: read_curves(folder / curve_name(level), RETAIN_SAMPLES) for level in retention_levels()}
    for sweep, currents in curves.values():
        for sample in range(RETAIN_SAMPLES):
            check_sweep_end(sweep, currents[:, sample])
    samples = [retention_voltage([(level, currents[:, sample]) for level, (_, currents) in curves.items()])
               for sample in range(RETAIN_SAMPLES)]
    values["V_RETAIN"], spread = retention_rule(samples)
    committed_file = PARAMETERS / f"koktail_{corner}.svh"
    committed = None if os.environ.get(UPDATE) and not committed_file.is_file() else committed_level(committed_file)

    # parameter file
    try:
        run_folder = folder.resolve().relative_to(ROOT)
    except ValueError:
        run_folder = folder.resolve()
    origin = [
        f"Corner {corner} ({environment['SIGNOFF_PROCESS']}, {environment['SIGNOFF_TEMP']} C), block benches at "
        f"{', '.join(f'{level:.2f}' for level in SUPPLIES.values())} V, run in {run_folder}.",
        f"Reads on the whole core, the {'extracted' if flat else 'schematic'} kt_array and the "
        f"{'extracted' if extracted else 'schematic'} periphery, write path on the schematic one-row slice, "
        "retention from mismatch N-curves of the schematic cell.",
    ]
    text = parameter_text(corner, values, origin, retention_note(spread))
    published = ROOT / "build" / "model" / f"koktail_{corner}.svh"
    published.parent.mkdir(parents=True, exist_ok=True)
    published.write_text(text)
    local = folder / published.name
    local.write_text(text)

    # model in Icarus, and the whole core as reference
    cycles = model_cycles()
    model_time, model_errors = model_read(run_testbench(folder, local, cycles, supply), cycles)
    if model_errors:
        raise BenchError(f"the model read {model_errors} bits wrong")
    cycles = read_cycles()
    # The whole-core read at the corner's own supply is the reference; a supply between the three points gets
    # its own run.
    point = min(SUPPLIES, key=lambda name: abs(SUPPLIES[name] - supply))
    reference = folder / f"read_{point.lower()}.raw"
    if abs(SUPPLIES[point] - supply) > 1e-6:
        reference = folder / "reference.raw"
        simulate(folder, "reference", read_deck(environment, supply, flat, reference.name))
    waves = wave.read_raw(reference)
    rises = access.clock_edges(waves, supply, cycles)
    reference_time = access.read_access(waves, supply, rises, cycles) * 1e9
    reference_errors = access.read_errors(waves, supply, rises, cycles)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    wave.say("model", "t_read_ns", model_time)
    wave.say("model", "t_read_ref_ns", reference_time)
    wave.say("model", "t_read_error_pct", error_percent(model_time, reference_time))
    wave.say("model", "ref_errors", reference_errors)
    wave.say("model", "t_open_ns", values[f"T_OPEN_{point}"])
    wave.say("model", "t_read_block_ns", values[f"T_READ_{point}"])
    wave.say("model", "t_write_ns", values[f"T_WRITE_{point}"])
    wave.say("model", "t_close_ns", values[f"T_CLOSE_{point}"])
    wave.say("model", "v_retain_v", values["V_RETAIN"])
    wave.say("model", "v_retain_mean_v", spread["mean"])
    wave.say("model", "v_retain_sigma_mv", spread["sigma"] * 1e3)
    wave.say("model", "v_retain_highest_v", spread["highest"])
    if committed is not None:
        wave.say("model", "v_retain_committed_v", committed)
    wave.say("model", "cpu_s", used.ru_utime + used.ru_stime)

    stale = stale_level(corner, values["V_RETAIN"], committed)
    if stale:
        print(f"model_bench: {stale}", file=sys.stderr)
        return 0 if os.environ.get(UPDATE) else 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, wave.WaveError, KeyError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
