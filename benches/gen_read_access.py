#!/usr/bin/env python3
"""Writes read_access.sp: a word of ones read between reads of a word of zeros, on the whole core."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
ZEROS, ONES = 1, 2


def cycles():
    return [("read", ZEROS, 0), ("read", ONES, 0xFFFF), ("read", ZEROS, 0), ("idle", ZEROS, 0)]


def deck():
    saved = ["clk", *(f"dout{bit}" for bit in range(drive.BITS))]
    saved += [f"{net}{index}" for net in ("wwl", "rwl") for index in range(drive.WORDS)]
    body = [
        *drive.running(cycles()),
        "",
        "* one word of ones; every other cell holds 0, so nothing but the read cell pulls RL down",
        *drive.cell_states({word: 0xFFFF if word == ONES else 0 for word in range(drive.WORDS)}),
    ]
    return drive.deck("koktail read access: RWL at 50% to DOUT at 50%", "gen_read_access.py", body,
                      drive.stop_time(cycles(), drive.LAST_EDGE), saved, "read_access.raw", usage=drive.COUNTS)


if __name__ == "__main__":
    (HERE / "read_access.sp").write_text("\n".join(deck()) + "\n")
