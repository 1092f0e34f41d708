#!/usr/bin/env python3
"""Writes retention.sp: both values written, the clock parked low, VDDA held at vret, and read back at vread."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
WRITTEN = {0: drive.checkerboard(0), 1: drive.checkerboard(1)}
RAMP = 100e-9
HOLD = 1e-3
SETTLE = 50e-9
LOWERED = drive.edge(2) + RAMP  # VDDA reaches vret
RAISED = LOWERED + HOLD + RAMP  # VDD and VDDA reach vread
FIRST_READ = RAISED + SETTLE


def cycles():
    writes = [("write", word, value) for word, value in WRITTEN.items()]
    reads = [("read", word, value) for word, value in WRITTEN.items()]
    return writes + reads + [("idle", 0, 0)]


def starts():
    """Two writes, then no clock through the hold, then two reads and an idle cycle."""
    return [drive.edge(0), drive.edge(1), *(FIRST_READ + index * drive.PERIOD for index in range(3))]


def stop_time():
    return starts()[-1] + 2e-9


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def deck():
    cells = [f"xcore.xr{word}.xc{bit}.{node}" for word in WRITTEN for bit in range(drive.BITS) for node in ("q", "qb")]
    saved = ["clk", "vdd", "vdda", *(f"dout{bit}" for bit in range(drive.BITS)), *cells]
    lowering = drive.edge(2)
    body = [
        "* supplies: the periphery stays on VDD, VDDA drops to vret, then both go to vread",
        f"vvdd vdd 0 pwl(0 {{vdd}} {ns(LOWERED + HOLD)} {{vdd}} {ns(RAISED)} {{vread}})",
        f"vvdda vdda 0 pwl(0 {{vdd}} {ns(lowering)} {{vdd}} {ns(LOWERED)} {{vret}} {ns(LOWERED + HOLD)} {{vret}} {ns(RAISED)} {{vread}})",
        "",
        "* clock and the controller's outputs; the clock stops low after the second write",
        *drive.controller(cycles(), starts()),
        "",
        "* two-row slice of the core and its consumers",
        *drive.core("koktail_slice2"),
        *drive.consumers(),
        "",
        "* the cells start at the inverse of what is written",
        *drive.cell_states({word: value ^ 0xFFFF for word, value in WRITTEN.items()}, "xcore"),
    ]
    # The hold is static, so the step may grow there; the edges are breakpoints of the sources.
    return drive.deck("koktail retention: hold at vret with the clock parked low, read back at vread", "gen_retention.py",
                      body, stop_time(), saved, "retention.raw", "../netlist/koktail_slices.spice", 1e-6, ["vvdda"])


if __name__ == "__main__":
    (HERE / "retention.sp").write_text("\n".join(deck()) + "\n")
