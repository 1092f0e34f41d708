#!/usr/bin/env python3
"""Writes array_row.sp: one row of the drawn core written with a word and its inverse, read back through its pins."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
COLUMNS = range(drive.BITS)
WORD = 15
OTHER = 0
FIRST = 0x5555
HELD = FIRST ^ 0xFFFF  # every cell starts at the inverse of what is written first


def bus(name, count=drive.BITS):
    return " ".join(f"{name}{index}" for index in range(count))


def cycles():
    """A read of the held word first, so that both reads of WORD move every DOUT and are timed."""
    return [("read", OTHER, HELD), ("write", WORD, FIRST), ("read", WORD, FIRST), ("write", WORD, HELD), ("read", WORD, HELD),
            ("idle", WORD, 0)]


def deck():
    saved = ["clk", *(f"dout{bit}" for bit in COLUMNS), f"xcore.rwl{OTHER}", f"xcore.rwl{WORD}", f"xcore.wwl{WORD}"]
    body = [
        *drive.supplied(drive.controller(cycles())),
        "* the drawn core alone, and its consumers",
        "xcore clk ce we a0 a1 a2 a3",
        f"+ {bus('din')}",
        f"+ {bus('dout')}",
        "+ vdd vdda 0 vwl koktail_core",
        drive.well_junction("vwl"),
        *drive.consumers(),
        "",
        "* every cell starts at the inverse of the first word",
        *drive.cell_states({word: HELD for word in range(drive.WORDS)}, "xcore.xarray"),
    ]
    # Steps of 0.1 ns, which read_mc needed before chgtol was set, so that no cell flips for the solver alone.
    # Longer steps were not tried on this bench.
    return drive.deck("koktail core row: a word and its inverse written into one row and read back through the core's pins",
                      "gen_array_row.py", body, drive.stop_time(cycles(), drive.LAST_EDGE), saved, "array_row.raw",
                      max_step=0.1e-9, usage=drive.COUNTS)


if __name__ == "__main__":
    (HERE / "array_row.sp").write_text("\n".join(deck()) + "\n")
