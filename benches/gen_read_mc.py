#!/usr/bin/env python3
"""Writes read_mc.sp: the two hard reads of a column, on a two-column slice, for the mismatch runs."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
COLUMNS = (0, 1)
LONE = 15  # the row that differs from the other fifteen in both columns
OTHER = 0
# Column 0 holds a lone 1 over zeros, the weakest read of a 1 against the keeper. Column 1 holds a lone 0
# under fifteen 1s, whose read devices all leak RL down while the 0 is read.
LONE_WORD = 0b01
OTHER_WORD = 0b10
# Steps of 0.5 ns once let a cell holding 0 flip in one step, with no terminal moving, in 5 of 40 mismatch
# runs at ff_hot. With the configuration's chgtol=1e-15 and abstol=1e-13, all 40 runs read right at 0.5 ns,
# and reads and margins stayed within 1 ps and 2 mV of runs at 0.1 ns.
STEP = 0.5e-9


def cycles():
    """Reads of the lone row between reads of another, so that both DOUTs switch at every read."""
    return [("read", OTHER, OTHER_WORD), ("read", LONE, LONE_WORD), ("read", OTHER, OTHER_WORD), ("idle", OTHER, 0)]


def deck():
    absent = [bit for bit in range(drive.BITS) if bit not in COLUMNS]
    pins = " ".join([*(f"din{bit}" for bit in COLUMNS), *(f"dout{bit}" for bit in COLUMNS)])
    saved = ["clk", *(f"dout{bit}" for bit in COLUMNS), f"xcore.rwl{OTHER}", f"xcore.rwl{LONE}"]
    saved += [f"xcore.{net}{bit}" for bit in COLUMNS for net in ("rl", "so")]
    states = {word: LONE_WORD if word == LONE else OTHER_WORD for word in range(drive.WORDS)}
    body = [
        *drive.supplied(drive.without(drive.controller(cycles()), {name for bit in absent for name in (f"vdin{bit}", f"xbdin{bit}")})),
        "* two-column slice of the core and its consumers",
        f"xcore clk ce we a0 a1 a2 a3 {pins} vdd vdda 0 koktail_column2",
        *drive.without(drive.consumers(), {name for bit in absent for name in (f"xload{bit}", f"xwload{bit}")}),
        "",
        "* data, with the clock parked low until the first read",
        *(f".ic v(xcore.xr{word}.xc{bit}.q)={'{vdd}' if value >> bit & 1 else 0}"
          for word, value in states.items() for bit in COLUMNS),
    ]
    return drive.deck("koktail read under mismatch: a lone 1 against the keeper, a lone 0 under fifteen leaking 1s",
                      "gen_read_mc.py", body, drive.stop_time(cycles(), drive.LAST_EDGE), saved, "read_mc.raw",
                      "../netlist/koktail_columns.spice", STEP, usage=drive.COUNTS)


if __name__ == "__main__":
    (HERE / "read_mc.sp").write_text("\n".join(deck()) + "\n")
