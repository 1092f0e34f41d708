#!/usr/bin/env python3
"""Writes pattern.sp from pattern_plan.py, with kt_ctrl running inside ngspice through d_cosim."""

from pathlib import Path

import kt_drive as drive
import pattern_plan as plan

HERE = Path(__file__).resolve().parent
LIBRARY = "$ROOT/build/cosim/kt_ctrl_cosim.so"

# Controller timing
T_ARR = 1.2e-9
BRIDGE_DELAY = 10e-12
BUFFER_DELAY = 75e-12  # sg13g2_buf_2 into a core pin at tt
# d_cosim's output delay stands for the clock tree and the flop. With the bridge, half the DAC edge and the
# port buffer, the core's inputs arrive T_ARR after CLK at tt, the latest arrival the flow allows.
COSIM_DELAY = T_ARR - BRIDGE_DELAY - drive.EDGE / 2 - BUFFER_DELAY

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

# The analog node behind each controller input. TEST and RESUME stay low, so the self-test stays in reset.
SENSED = {"clk": "clk", "rst_n": "rst_n", "test": "0", "resume": "0",
          **{f"dout{bit}": f"dout{bit}" for bit in range(drive.BITS)},
          **{pin: f"user_{pin}" for pin in drive.INPUTS}}


def element(name, groups, model, width=12):
    """An XSPICE element with its port vectors, each in brackets, over continuation lines."""
    lines = [name]
    for nodes in groups:
        rows = [" ".join(nodes[start:start + width]) for start in range(0, len(nodes), width)]
        lines += ["+ [", *(f"+ {row}" for row in rows), "+ ]"]
    return [*lines, f"+ {model}"]


def models():
    return [
        f'.model kt_ctrl_cosim d_cosim simulation="{LIBRARY}" delay={COSIM_DELAY * 1e9:.4f}n',
        f".model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay={BRIDGE_DELAY * 1e12:g}p fall_delay={BRIDGE_DELAY * 1e12:g}p",
        f".model to_pins dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={drive.EDGE * 1e12:g}p t_fall={drive.EDGE * 1e12:g}p",
    ]


def controller(cycles):
    """CLK, the user's commands and reset as sources, kt_ctrl in d_cosim between bridges, and its outputs
    through the kit's buffers to the core."""
    starts = [drive.edge(index) for index in range(len(cycles))]
    lines = [*drive.source("vclk", "clk_source", drive.clock(starts)), "xbclk clk clk_source vdd 0 sg13g2_buf_4", ""]

    lines.append("* the user's commands, one cycle ahead of the core, and reset over the first cycles")
    for pin, values in drive.levels(cycles).items():
        lines += drive.source(f"vuser_{pin}", f"user_{pin}", drive.steps(values, starts, launch=AHEAD))
    reset = [int(index >= plan.RESET_CYCLES) for index in range(len(cycles))]
    lines += [*drive.source("vrst_n", "rst_n", drive.steps(reset, starts, launch=AHEAD)), ""]

    lines += ["* kt_ctrl and its bridges", *models()]
    for vector, bits in INPUT_VECTORS.items():
        lines += element(f"asense_{vector}", [[SENSED[bit] for bit in bits], [f"d_{bit}" for bit in bits]], "to_logic")
    inputs = [f"d_{bit}" for bits in INPUT_VECTORS.values() for bit in bits]
    outputs = [f"q_{bit}" for bits in OUTPUT_VECTORS.values() for bit in bits]
    lines += element("actrl", [inputs, outputs], "kt_ctrl_cosim")
    lines += element("apins", [[f"q_{pin}" for pin in drive.INPUTS], [f"{pin}_source" for pin in drive.INPUTS]], "to_pins")
    lines += ["", "* port buffers", *(f"xb{pin} {pin} {pin}_source vdd 0 sg13g2_buf_2" for pin in drive.INPUTS)]
    return lines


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


def deck():
    cycles = plan.cycles()
    saved = ["clk", *drive.INPUTS, *(f"dout{bit}" for bit in range(drive.BITS))]
    saved += [f"{net}{index}" for net in ("wwl", "rwl", "tail") for index in range(drive.WORDS)]
    saved += [f"wbl{bit}" for bit in range(drive.BITS)]
    saved += ["xarray.xr0.vt", "xarray.xr0.xc0.q", "rl0"]
    body = [
        *drive.supplied(controller(cycles)),
        "* core and its consumers",
        *drive.core(),
        *drive.consumers(),
        "",
        "* every cell starts at 0",
        *drive.cell_states({word: 0 for word in range(drive.WORDS)}),
    ]
    return drive.deck("koktail pattern: checkerboard and inverse written and read at 50 MHz by kt_ctrl", "gen_pattern.py",
                      body, drive.stop_time(cycles), saved, "pattern.raw", checks=library_check())


if __name__ == "__main__":
    (HERE / "pattern.sp").write_text("\n".join(deck()) + "\n")
