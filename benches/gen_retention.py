#!/usr/bin/env python3
"""Writes retention.sp and retention_hold.sp: one word written and one set, the clock parked low, VDDA held
at vret, and read back at vread."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
WRITTEN = {0: drive.checkerboard(0), 1: drive.checkerboard(1)}
LAST = 1  # the word written just before the hold; the other one is set by .ic
RAMP = 100e-9
# Whether a cell stays bistable at vret is shown by the N-curves of hold_margin, since a cell that has lost
# it can take milliseconds to move at ss_cold. The hold of the rows needs only to outlast the ramp and the
# cells' settling at vret (nanoseconds), so that the read-back sees what the hold left. The sweeps toward
# the bistability limit use the long hold, because there a cell that has lost its state moves slowly.
HOLD = 1e-6
LONG_HOLD = 1e-3
DECKS = {HOLD: "retention.sp", LONG_HOLD: "retention_hold.sp"}
SETTLE = 50e-9
LOWERED = drive.edge(1) + RAMP  # VDDA reaches vret


def raised(hold=HOLD):
    """When VDD and VDDA reach vread."""
    return LOWERED + hold + RAMP


def cycles():
    reads = [("read", word, value) for word, value in WRITTEN.items()]
    return [("write", LAST, WRITTEN[LAST]), *reads, ("idle", 0, 0)]


def starts(hold=HOLD):
    """A write, then no clock through the hold, then two reads and an idle cycle."""
    first_read = raised(hold) + SETTLE
    return [drive.edge(0), *(first_read + index * drive.PERIOD for index in range(3))]


def stop_time(hold=HOLD):
    return starts(hold)[-1] + drive.LAST_EDGE


def ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def deck(hold=HOLD):
    cells = [f"xcore.xr{word}.xc{bit}.{node}" for word in WRITTEN for bit in range(drive.BITS) for node in ("q", "qb")]
    saved = ["clk", "vdd", "vdda", *(f"dout{bit}" for bit in range(drive.BITS)), *cells]
    lowering, held = drive.edge(1), LOWERED + hold
    body = [
        "* supplies: the periphery stays on VDD, VDDA drops to vret, then both go to vread",
        f"vvdd vdd 0 pwl(0 {{vdd}} {ns(held)} {{vdd}} {ns(raised(hold))} {{vread}})",
        f"vvdda vdda 0 pwl(0 {{vdd}} {ns(lowering)} {{vdd}} {ns(LOWERED)} {{vret}} {ns(held)} {{vret}} {ns(raised(hold))} {{vread}})",
        "",
        "* clock and the controller's outputs; the clock stops low after the write",
        *drive.controller(cycles(), starts(hold)),
        "",
        "* two-row slice of the core and its consumers",
        *drive.core("koktail_slice2"),
        *drive.consumers(),
        "",
        "* the written word starts at its inverse, the other at its data",
        *drive.cell_states({word: value ^ 0xFFFF if word == LAST else value for word, value in WRITTEN.items()}, "xcore"),
    ]
    # The hold is static, so the step may grow there; the edges are breakpoints of the sources.
    length = f"{hold * 1e3:g} ms" if hold >= 1e-3 else f"{hold * 1e6:g} us"
    return drive.deck(f"koktail retention: {length} hold at vret with the clock parked low, read back at vread",
                      "gen_retention.py", body, stop_time(hold), saved, "retention.raw", "../netlist/koktail_slices.spice", 1e-6,
                      ["vvdda"], usage=drive.COUNTS)


if __name__ == "__main__":
    for hold, name in DECKS.items():
        (HERE / name).write_text("\n".join(deck(hold)) + "\n")
