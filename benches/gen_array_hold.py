#!/usr/bin/env python3
"""Writes array_hold.sp: VDDA current of the drawn array alone, once holding all 0 and once all 1."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
SETTLE = 1e-6
STOP = 2e-6
DATA = {"zeros": 0x0000, "ones": 0xFFFF}
TIES = {"wbl": "sg13g2_tiehi", "rl": "sg13g2_tiehi", "tail": "sg13g2_tiehi", "wwl": "sg13g2_tielo", "rwl": "sg13g2_tielo"}
PROBED = [(0, 0), (drive.WORDS - 1, drive.BITS - 1)]


def probe(name, row, bit):
    """The Q node of one cell of the array that holds name."""
    return f"xarray_{name}.xr{row}.xc{bit}.q"


def ties(suffix):
    lines = []
    for net, cell in TIES.items():
        count = drive.BITS if net in ("wbl", "rl") else drive.WORDS
        lines += [f"xtie_{net}{index}{suffix} {net}{index}{suffix} vdd 0 {cell}" for index in range(count)]
    return lines


def deck():
    body = ["* periphery supply, which feeds the tie cells and the tails' lift devices", "vvdd vdd 0 {vdd}"]
    for name, value in DATA.items():
        body += [
            "",
            f"* array holding all {value & 1}, on its own VDDA",
            f"vvdda_{name} vdda_{name} 0 {{vdd}}",
            f"xarray_{name}", *drive.array_lines(f"_{name}"), f"+ vdd vdda_{name} 0 kt_array",
            "",
            "* wordlines tied low, bitlines, read lines and tails tied high",
            *ties(f"_{name}"),
            "",
            *drive.cell_states({word: value for word in range(drive.WORDS)}, f"xarray_{name}"),
        ]
    saved = [probe(name, row, bit) for name in DATA for row, bit in PROBED]
    return drive.deck("koktail array hold current: the drawn array alone, its lines held by the kit's tie cells",
                      "gen_array_hold.py", body, STOP, saved, "array_hold.raw", include="../cells/kt_array.spice",
                      max_step=10e-9, currents=[f"vvdda_{name}" for name in DATA])


if __name__ == "__main__":
    (HERE / "array_hold.sp").write_text("\n".join(deck()) + "\n")
