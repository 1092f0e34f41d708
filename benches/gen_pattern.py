#!/usr/bin/env python3
"""Writes pattern.sp and the controller's stimulus files from pattern_plan.py."""

from pathlib import Path

import kt_drive as drive
import pattern_plan as plan

HERE = Path(__file__).resolve().parent
LIBRARY = "$ROOT/build/cosim/kt_ctrl_cosim.so"

# Controller timing
BRIDGE_DELAY = 10e-12
# d_cosim's output delay stands for the clock tree and the flop. The controller's clock is digital and
# switches at the 50% point of the CLK source, while the core's CLK comes later through sg13g2_buf_4. With
# 1.2 ns the latest input reached the core 1.2458 to 1.2465 ns after its CLK at tt, ff_hot and the ff and
# ss crossings (short runs), because both buffers move together. 1.165 ns keeps 10 ps over T_ARR = 1.2 ns.
COSIM_DELAY = 1.165e-9

# User inputs change at the falling edge ahead of the rising edge that registers them
AHEAD = drive.HIGH - drive.PERIOD

ADDRESS = [f"a{bit}" for bit in reversed(range(4))]
DATA = [f"din{bit}" for bit in reversed(range(drive.BITS))]

# Ports of kt_ctrl_cosim in the order of benches/cosim/ports.txt, each vector from its top bit
INPUT_VECTORS = {
    "dout": [f"dout{bit}" for bit in reversed(range(drive.BITS))],
    "controls": ["clk", "rst_n", "ce", "we", *ADDRESS, *DATA, "test", "resume"],
}
OUTPUT_VECTORS = {
    "commands": ["paused", "done", "pass", *(f"fail_addr{bit}" for bit in reversed(range(4))), "ce", "we", *ADDRESS, *DATA],
}


def stimulus_name(part):
    return f"pattern_part{part}.stim"


def element(name, groups, model, width=12):
    """An XSPICE element with its port vectors, each in brackets, over continuation lines."""
    lines = [name]
    for nodes in groups:
        rows = [" ".join(nodes[start:start + width]) for start in range(0, len(nodes), width)]
        lines += ["+ [", *(f"+ {row}" for row in rows), "+ ]"]
    return [*lines, f"+ {model}"]


def controls(part):
    """[(time, {control: level})] of the controller's clock, reset and user inputs, at every change.
    TEST and RESUME stay low, so the self-test stays in reset."""
    cycles = plan.cycles(part)
    user = drive.levels(cycles)
    user["rst_n"] = [int(index >= plan.RESET_CYCLES) for index in range(len(cycles))]

    # Times are kept in whole femtoseconds, because d_source refuses a file whose times do not rise
    # strictly, and a falling edge and the input changes launched there must share one line.
    def at(seconds):
        return round(seconds * 1e15)

    events = {0: {"clk": 0, "test": 0, "resume": 0, **{pin: values[0] for pin, values in user.items()}}}
    for index in range(len(cycles)):
        rise = drive.edge(index) + drive.EDGE / 2
        if index:
            events.setdefault(at(rise + AHEAD), {}).update(
                {pin: values[index] for pin, values in user.items() if values[index] != values[index - 1]})
        events.setdefault(at(rise), {})["clk"] = 1
        events.setdefault(at(rise + drive.HIGH), {})["clk"] = 0
    return [(time * 1e-15, changes) for time, changes in sorted(events.items())]


def stimulus(part):
    """A d_source file: the time, then every bit of the controls vector, with each line giving the state
    from that time on."""
    order = INPUT_VECTORS["controls"]
    lines = [f"* {' '.join(order)}"]
    state = {}
    for time, changes in controls(part):
        state.update(changes)
        lines.append(f"{time:.6e} " + " ".join(f"{state[bit]}s" for bit in order))
    return lines


def models():
    return [
        f'.model kt_ctrl_cosim d_cosim simulation="{LIBRARY}" delay={COSIM_DELAY * 1e9:.4f}n',
        f".model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY * 1e12:g}p fall_delay={BRIDGE_DELAY * 1e12:g}p",
        f".model to_pins dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={drive.EDGE * 1e12:g}p t_fall={drive.EDGE * 1e12:g}p",
    ]


def by_part(lines_of):
    """Netlist lines chosen by the part parameter. Any other value leaves them out, and the run fails."""
    lines = []
    for part in plan.PARTS:
        lines += [f".{'if' if part == plan.PARTS[0] else 'elseif'} (part == {part})", *lines_of(part)]
    return [*lines, ".endif"]


def controller():
    """CLK through the kit's buffer to the core, kt_ctrl in d_cosim on a digital clock and the user's
    commands, and its outputs through the kit's buffers to the core."""
    lines = [*drive.source("vclk", "clk_source", drive.clock([drive.edge(index) for index in range(len(plan.cycles(1)))])),
             "xbclk clk clk_source vdd 0 sg13g2_buf_4", ""]

    lines.append("* the user's commands and reset, one cycle ahead of the core")
    lines += by_part(lambda part: [f'.model user_commands d_source input_file="$ROOT/benches/{stimulus_name(part)}"'])
    lines += element("auser", [[f"d_{bit}" for bit in INPUT_VECTORS["controls"]]], "user_commands")
    lines.append("")

    lines += ["* kt_ctrl, with DOUT bridged", *models()]
    lines += element("asense_dout", [INPUT_VECTORS["dout"], [f"d_{bit}" for bit in INPUT_VECTORS["dout"]]], "to_logic")
    inputs = [f"d_{bit}" for bits in INPUT_VECTORS.values() for bit in bits]
    outputs = [f"q_{bit}" for bits in OUTPUT_VECTORS.values() for bit in bits]
    lines += element("actrl", [inputs, outputs], "kt_ctrl_cosim")
    lines += element("apins", [[f"q_{pin}" for pin in drive.INPUTS], [f"{pin}_source" for pin in drive.INPUTS]], "to_pins")
    lines += ["", "* port buffers", *(f"xb{pin} {pin} {pin}_source vdd 0 sg13g2_buf_2" for pin in drive.INPUTS)]
    return lines


def initial(node, high_in_part1):
    """An .ic line whose level follows the part: as given in part 1, the complement in part 2."""
    first, second = ("vdd", "0") if high_in_part1 else ("0", "vdd")
    return f".ic v({node})={{part == 1 ? {first} : {second}}}"


def start_states():
    """Every cell and DOUT latch of part 1's start, which part 2 complements."""
    cells, dout = plan.start_states(1), plan.start_dout(1)
    lines = [initial(f"xarray.xr{word}.xc{bit}.q", value >> bit & 1) for word, value in cells.items() for bit in range(drive.BITS)]
    for bit in range(drive.BITS):
        lines += [initial(f"dout{bit}", dout >> bit & 1), initial(f"xcore.xsense{bit}.doutb", not dout >> bit & 1)]
    return lines


# ngspice lowers trtol from 7 to 1 for the whole circuit as soon as it holds any XSPICE element, which
# doubled the time points of this run. The controller and its bridges need no tighter truncation-error
# control than the core, so we keep the default that every other bench runs with.
TRUNCATION = ["set xtrtol=7"]


def library_check():
    """Control lines that stop the run where the controller's library is missing. d_cosim only prints a
    message when it cannot load one, and the run would go on with the controller's outputs low."""
    return [
        "set silent_fileio",
        f"fopen library {LIBRARY}",
        "if $library < 0",
        f"  echo Error: no controller library {LIBRARY}, which make cosim builds",
        "  quit 1",
        "end",
        "fclose $library",
        "unset silent_fileio",
    ]


SAVED_CELLS = ["xarray.xr0.xc0.q", "xarray.xr1.xc0.q"]


def deck():
    cycles = plan.cycles(1)
    saved = ["clk", *drive.INPUTS, *(f"dout{bit}" for bit in range(drive.BITS))]
    saved += [f"{net}{index}" for net in ("wwl", "rwl", "tail") for index in range(drive.WORDS)]
    saved += [f"wbl{bit}" for bit in range(drive.BITS)]
    saved += ["xarray.xr0.vt", *SAVED_CELLS, "rl0"]
    body = [
        *drive.supplied(controller()),
        "* core and its consumers",
        *drive.core(),
        *drive.consumers(),
        "",
        "* every cell and DOUT latch at the complement of what the part writes and reads first",
        *start_states(),
    ]
    return drive.deck("koktail pattern: checkerboard or inverse written over its complement and read at 50 MHz by kt_ctrl",
                      "gen_pattern.py", body, drive.stop_time(cycles), saved, "pattern.raw",
                      checks=[*TRUNCATION, *library_check()], usage="all")


if __name__ == "__main__":
    (HERE / "pattern.sp").write_text("\n".join(deck()) + "\n")
    for part in plan.PARTS:
        (HERE / stimulus_name(part)).write_text("\n".join(stimulus(part)) + "\n")
