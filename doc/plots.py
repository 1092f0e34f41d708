#!/usr/bin/env python3
"""Datasheet figures of koktail, from the recorded sweeps and the pattern run at ss_cold."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_retention as retention_plan  # noqa: E402
import kt_drive as drive  # noqa: E402
import kt_wave as wave  # noqa: E402

HOLD_RECORD = ROOT / "runs" / "hold_temperature.txt"
RETENTION_RECORD = ROOT / "runs" / "retention_sweep.txt"
LIMITS = ROOT / "signoff" / "koktail.limits.toml"
# part 1 writes the checkerboard, so a 1 into row 0, bit 0
PATTERN_RAW = ROOT / "build" / "signoff" / "koktail" / "spec" / "pattern" / "ss_cold_part_1" / "pattern.raw"

HOLD_CORNERS = ("tt", "ff_hot")
TEMPERATURES = (-40.0, 0.0, 27.0, 55.0, 85.0)
RETENTION_CORNERS = ("ff_hot", "fs_hot")
RETENTION_LEVELS = (0.85, 0.7, 0.6, 0.5, 0.4, 0.35, 0.3, 0.25, 0.225, 0.2, 0.175, 0.15, 0.1)
READ_LEVEL = 1.08

# waveform signals: label, names the raw file may hold (schematic, then extracted array)
SIGNALS = {
    "CLK": ("clk",),
    "WWL0": ("wwl0",),
    "WBL0": ("wbl0",),
    "TAIL0": ("tail0",),
    "VT0": ("xarray.xr0.vt", "xarray.xr0_vt"),
    "Q (row 0, bit 0)": ("xarray.xr0.xc0.q", "xarray.xr0_xc0_q"),
    "RWL0": ("rwl0",),
    "RL0": ("rl0",),
    "DOUT0": ("dout0",),
}

WIDTH, HEIGHT, DPI = 8.0, 5.0, 100


class RecordError(Exception):
    """A record or run that is missing, cut short or not what the sweep wrote."""


# records

def read_record(path, bench):
    """[(corner, {parameter: value}, {figure: value})] of every run in a record that signoff sim printed into."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].startswith("# Written by make "):
        raise RecordError(f"{path}: the first line does not name the make target that wrote it")
    points = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.startswith(bench + " "):
            continue
        label, colon, figures = line.partition(": ")
        words = label.split()
        if not colon or len(words) < 2 or "mismatch" in words:
            raise RecordError(f"{path}:{number}: not a run of {bench}: {line[:120]}")
        parameters = {}
        for word in words[2:]:
            name, equals, value = word.partition("=")
            parameters[name] = number_of(value, path, number) if equals else None
        found = {}
        for item in figures.split(", "):
            name, equals, value = item.strip().partition("=")
            if not equals or not re.fullmatch(r"[a-z_0-9]+", name):
                raise RecordError(f"{path}:{number}: garbled figure {item[:60]!r}")
            found[name] = number_of(value, path, number)
        points.append((words[1], parameters, found))
    if not points:
        raise RecordError(f"{path}: no run of {bench} in the record")
    return points


def lines_of(path):
    """The lines of a record, or none where it is missing (read_record then says so)."""
    path = Path(path)
    return path.read_text(errors="replace").splitlines() if path.is_file() else []


def number_of(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{path}:{number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{path}:{number}: {text!r} is not a finite number")
    return value


def netlist_of(path):
    """'extracted array and periphery', 'extracted array' or 'schematic', from the netlist lines that the make
    target adds to its record. A record made before the periphery was drawn has no periphery line."""
    text = Path(path).read_text(errors="replace")
    counts = {}
    for cell in ("kt_array", "koktail_periphery"):
        found = re.findall(rf"(?m)^# netlist: (\d+) of (\d+) runs with the extracted {cell}$", text)
        if len(found) > 1 or (cell == "kt_array" and (len(found) != 1 or int(found[0][1]) == 0)):
            raise RecordError(f"{path}: no single netlist line for {cell}, so schematic or extracted is unknown")
        if found:
            extracted, runs = map(int, found[0])
            if 0 < extracted < runs:
                raise RecordError(f"{path}: {extracted} of {runs} runs with the extracted {cell}, a mixed sweep")
            counts[cell] = extracted
    if not counts["kt_array"]:
        return "schematic"
    return "extracted array and periphery" if counts.get("koktail_periphery") else "extracted array"


def one_point(points, corner, name, value, path):
    matches = [(parameters, figures) for where, parameters, figures in points
               if where == corner and parameters.get(name) is not None and abs(parameters[name] - value) < 1e-9]
    if len(matches) != 1:
        raise RecordError(f"{path}: {len(matches)} runs at {corner} {name}={value:g}, one expected")
    return matches[0]


def figure(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where}: no figure {name}")
    return figures[name]


def hold_table(path):
    """{corner: [(temperature, VDDA nA, VDD nA, standby nA)]}; each current is the larger of the two data values."""
    points = read_record(path, "hold_current")
    table = {}
    for corner in HOLD_CORNERS:
        rows = []
        for temperature in TEMPERATURES:
            _, figures = one_point(points, corner, "temp", temperature, path)
            where = f"{path} at {corner} {temperature:g} C"
            array = figure(figures, "i_array_na", where)
            periphery = max(figure(figures, "i_vdd_zeros_na", where), figure(figures, "i_vdd_ones_na", where))
            standby = figure(figures, "i_standby_na", where)
            rows.append((temperature, array, periphery, standby))
        table[corner] = rows
    return table


def retention_table(path):
    """{corner: [(vret, bits read back wrong)]}, from the highest level down."""
    # The sweep runs bench retention_hold. Records made before that bench existed name bench retention,
    # which then held for the same 1 ms.
    bench = "retention_hold" if any(line.startswith("retention_hold ") for line in lines_of(path)) else "retention"
    points = read_record(path, bench)
    table = {}
    for corner in RETENTION_CORNERS:
        rows = []
        for level in RETENTION_LEVELS:
            parameters, figures = one_point(points, corner, "vret", level, path)
            where = f"{path} at {corner} vret={level:g}"
            read = parameters.get("vread")
            if read is None or abs(read - READ_LEVEL) > 1e-9:
                raise RecordError(f"{where}: read back at vread={read}, {READ_LEVEL} expected")
            errors = figure(figures, "errors", where)
            if errors < 0 or errors != int(errors):
                raise RecordError(f"{where}: {errors} is no count of bits")
            rows.append((level, int(errors)))
        table[corner] = sorted(rows, reverse=True)
    return table


def first_failure(rows):
    """The highest VDDA of a sweep at which any bit came back wrong, or None."""
    failing = [level for level, errors in rows if errors > 0]
    return max(failing) if failing else None


def cpu_time(path):
    found = re.findall(r"(?m)^# CPU time (\S+) s user, (\S+) s system", Path(path).read_text(errors="replace"))
    if not found:
        raise RecordError(f"{path}: no CPU time line")
    return float(found[-1][0]) + float(found[-1][1])


def rows_of_spec():
    with LIMITS.open("rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}


# pattern run

def pattern_signals(path):
    """(time, {label: volts} of the signals found, [labels the raw file lacks])."""
    waves = wave.read_raw(path)
    found, missing = {}, []
    for label, names in SIGNALS.items():
        for name in names:
            try:
                found[label] = wave.vector(waves, name)
                break
            except wave.WaveError:
                pass
        else:
            missing.append(label)
    return waves["time"], found, missing


def cycle_windows(time, found):
    """(start, stop) in s of two cycles: the first write of row 0 with WBL0 high (a 1 into bit 0), and the
    first read of row 0 after it. Each starts 1 ns before its rising CLK edge and lasts a cycle."""
    clk, wbl, wwl, rwl = (found[label] for label in ("CLK", "WBL0", "WWL0", "RWL0"))
    supply = clk.max()
    rises = wave.crossings(time, clk, supply / 2, 1)
    writes = [when for when in wave.crossings(time, wwl, supply / 2, 1)
              if wave.value_at(time, wbl, when) > supply / 2]
    if not writes:
        raise RecordError("no write of a 1 into row 0, bit 0 in the run")
    reads = wave.crossings(time, rwl, supply / 2, 1)
    reads = reads[reads > writes[0]]
    if not reads.size:
        raise RecordError("no read of row 0 after the write of a 1")
    windows = []
    for opening in (writes[0], reads[0]):
        before = rises[rises < opening]
        if not before.size or opening - before[-1] > 10e-9:
            raise RecordError(f"no rising CLK edge in the 10 ns before the wordline opened at {opening * 1e9:.2f} ns")
        windows.append((before[-1] - 1e-9, before[-1] + 19e-9))
    return windows


def pattern_netlist(raw):
    """Which of the array and the periphery were extracted, from the cells that signoff wrote beside the raw
    file: 'extracted array and periphery', 'extracted array' or 'schematic'."""
    cells = Path(raw).parent / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"{cells}: no cells beside the raw file, so schematic or extracted is unknown")
    text = cells.read_text(errors="replace")
    extracted = [name for name, cell in (("array", "kt_array"), ("periphery", "koktail_periphery"))
                 if f"* {cell}, extracted by Magic" in text]
    return f"extracted {' and '.join(extracted)}" if extracted else "schematic"


# figures

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def caption(plt, text):
    plt.gcf().text(0.01, 0.01, text, fontsize=7, color="0.35")


def draw_hold(record, out):
    table = hold_table(record)
    source = f"make hold-temperature ({Path(record).name}), {netlist_of(record)}"
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    rails = (("VDDA (array)", 1, "tab:blue"), ("VDD (periphery)", 2, "tab:orange"), ("standby, both rails", 3, "tab:green"))
    styles = {"tt": ("-", "o", "tt, 1.2 V"), "ff_hot": ("--", "s", "ff, 1.32 V")}
    for corner, rows in table.items():
        line, marker, name = styles[corner]
        for rail, column, colour in rails:
            axis.plot([row[0] for row in rows], [row[column] for row in rows], line, marker=marker, color=colour,
                      label=f"{rail}, {name}")
    rows = rows_of_spec()
    for name, temperature, text in (("hold_current_tt", 27, "tt VDDA limit"), ("hold_current_ff", 85, "ff VDDA limit")):
        limit = rows[name]["max"]
        axis.plot(temperature, limit, "x", color="black", markersize=8)
        axis.annotate(f"{text}, {limit:g} nA", (temperature, limit), textcoords="offset points", xytext=(-8, 6),
                      ha="right", fontsize=7)
    axis.set_yscale("log")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("Hold current (nA)")
    axis.set_xticks(TEMPERATURES)
    axis.set_title("Hold current against temperature, wordlines low, read lines precharged")
    axis.legend(fontsize=7, ncol=2)
    caption(plt, f"{source}; each current is the larger of the all-0 and all-1 cores")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def draw_retention(record, out):
    table = retention_table(record)
    source = f"make retention-sweep ({Path(record).name}), {netlist_of(record)} two-row slice"
    plt = pyplot()
    fig, axis = plt.subplots(figsize=(WIDTH, HEIGHT), dpi=DPI)
    for (corner, rows), (marker, colour) in zip(table.items(), (("s", "tab:red"), ("^", "tab:purple"))):
        first = first_failure(rows)
        note = f"first errors at {first:g} V" if first is not None else "no errors"
        axis.plot([row[0] for row in rows], [row[1] for row in rows], "-", marker=marker, color=colour,
                  label=f"{corner} ({note})")
    rows = rows_of_spec()
    for name, shade, text in (("retention", "0.3", "limit"), ("retention_0v7", "0.6", "stretch")):
        level = rows[name]["at"]["vret"]
        axis.axvline(level, color=shade, linestyle=":", linewidth=1)
        axis.text(level, axis.get_ylim()[1], f"{level:g} V {text} ", fontsize=7, va="top", ha="right")
    held = len(retention_plan.WRITTEN) * drive.BITS
    axis.set_xlabel(f"VDDA during the {retention_plan.LONG_HOLD * 1e3:g} ms hold (V)")
    axis.set_ylabel(f"Bits read back wrong, of {held}")
    axis.set_title(f"Retention errors against VDDA, read back at {READ_LEVEL} V")
    axis.legend(fontsize=8)
    caption(plt, source)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)


def draw_waveforms(raw, out, draft=False):
    """Raises RecordError when a signal is missing. A draft draws what exists first, marks the rest missing, and still fails."""
    time, found, missing = pattern_signals(raw)
    tried = ["{} (tried {})".format(label, ", ".join(SIGNALS[label])) for label in missing]
    lacking = f"{raw} lacks {'; '.join(tried)}"
    if missing and (not draft or {"CLK", "WBL0", "WWL0", "RWL0"} & set(missing)):
        raise RecordError(lacking)
    netlist = pattern_netlist(raw)
    windows = cycle_windows(time, found)
    panels = ((("CLK", "WWL0", "TAIL0"), ("WBL0", "VT0", "Q (row 0, bit 0)")),
              (("CLK", "RWL0"), ("Q (row 0, bit 0)", "RL0", "DOUT0")))
    titles = ("Write of a 1 into row 0", "Next read of row 0")
    plt = pyplot()
    fig, axes = plt.subplots(2, 2, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex="col")
    for column, ((start, stop), groups, title) in enumerate(zip(windows, panels, titles)):
        inside = (time >= start) & (time <= stop)
        for row, labels in enumerate(groups):
            axis = axes[row][column]
            for label in labels:
                if label in found:
                    dashes = "--" if label.startswith("Q") else "-"
                    axis.plot((time[inside] - start) * 1e9, found[label][inside], dashes, label=label, linewidth=1.2)
                else:
                    axis.plot([], [], " ", label=f"{label}: MISSING")
            axis.set_ylabel("V")
            axis.set_ylim(-0.15, 1.5)
            axis.legend(fontsize=7, loc="center right")
        axes[0][column].set_title(title, fontsize=9)
        axes[1][column].set_xlabel(f"Time from {start * 1e9:.1f} ns (ns)")
    fig.suptitle("Row 0, bit 0 and its column at ss_cold (1.08 V, -40 C)", fontsize=10)
    caption(plt, f"pattern bench at ss_cold ({relative(raw)}), {netlist}" + ("; DRAFT with signals missing" if missing else ""))
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    plt.close(fig)
    if missing:
        raise RecordError(lacking)


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", type=Path, default=HOLD_RECORD)
    parser.add_argument("--retention", type=Path, default=RETENTION_RECORD)
    parser.add_argument("--pattern", type=Path, default=PATTERN_RAW)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--only", choices=("hold", "retention", "waveforms"), action="append")
    parser.add_argument("--draft", action="store_true", help="draw the waveforms that exist, and still fail on the rest")
    options = parser.parse_args()
    if options.draft and options.out.resolve() == (ROOT / "doc").resolve():
        parser.error("a draft goes to a scratch folder, never doc/ (give --out)")
    options.out.mkdir(parents=True, exist_ok=True)
    jobs = {
        "hold": lambda: draw_hold(options.hold, options.out / "datasheet_hold_current.png"),
        "retention": lambda: draw_retention(options.retention, options.out / "datasheet_retention.png"),
        "waveforms": lambda: draw_waveforms(options.pattern, options.out / "datasheet_waveforms.png", options.draft),
    }
    failed = 0
    for name in options.only or jobs:
        try:
            jobs[name]()
            print(f"plots: {name} written")
        except (RecordError, wave.WaveError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
