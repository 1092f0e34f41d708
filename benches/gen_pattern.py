#!/usr/bin/env python3
"""Writes pattern.sp from pattern_plan.py."""

from pathlib import Path

import kt_drive as drive
import pattern_plan as plan

HERE = Path(__file__).resolve().parent


def deck():
    saved = ["clk", *drive.INPUTS, *(f"dout{bit}" for bit in range(drive.BITS))]
    saved += [f"{net}{index}" for net in ("wwl", "rwl", "tail") for index in range(drive.WORDS)]
    saved += [f"wbl{bit}" for bit in range(drive.BITS)]
    body = [
        *drive.running(plan.cycles()),
        "",
        "* every cell starts at 0",
        *drive.cell_states({word: 0 for word in range(drive.WORDS)}),
    ]
    return drive.deck("koktail pattern: checkerboard and inverse written and read at 50 MHz", "gen_pattern.py",
                      body, drive.stop_time(plan.cycles()), saved, "pattern.raw")


if __name__ == "__main__":
    (HERE / "pattern.sp").write_text("\n".join(deck()) + "\n")
