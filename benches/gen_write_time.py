#!/usr/bin/env python3
"""Writes write_time.sp: a single 1 walked over zeros through row 0 of a one-row slice."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
WORD = 0


def cycles():
    """Walking 1, then all zeros, so every bit flips up once and down once."""
    plan = [("write", WORD, 1 << bit) for bit in range(drive.BITS)]
    return plan + [("write", WORD, 0), ("idle", WORD, 0)]


def deck():
    saved = ["clk", f"xcore.wwl{WORD}", f"xcore.xr{WORD}.vt"]
    saved += [f"xcore.xr{WORD}.xc{bit}.q" for bit in range(drive.BITS)]
    body = [
        *drive.running(cycles(), "koktail_write1", "one-row slice of the core, without its sense stages", outputs=False),
        "",
        "* the row starts at 0",
        *drive.cell_states({WORD: 0}, "xcore"),
    ]
    return drive.deck("koktail write time: a single 1 walked over zeros", "gen_write_time.py", body,
                      drive.stop_time(cycles(), drive.LAST_EDGE), saved, "write_time.raw", "../netlist/koktail_slices.spice",
                      usage=drive.COUNTS)


if __name__ == "__main__":
    (HERE / "write_time.sp").write_text("\n".join(deck()) + "\n")
