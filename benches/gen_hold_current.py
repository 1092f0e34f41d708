#!/usr/bin/env python3
"""Writes hold_current.sp: two idle cores, one holding all 0 and one all 1, each on its own supplies."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
SETTLE = 1e-6
STOP = 2e-6
DATA = {"zeros": 0x0000, "ones": 0xFFFF}


def idle_cores(array_level="{vdd}", note=""):
    """Two idle cores, one holding all 0 and one all 1, each on its own supplies, the arrays at array_level."""
    body = ["* controller outputs parked: clock low, CE low"]
    body += [f"r{pin} {pin} 0 1k" for pin in ["clk", *drive.INPUTS]]
    for name, value in DATA.items():
        core = drive.core(supply=f"vdd_{name}", array_supply=f"vdda_{name}", suffix=f"_{name}")
        states = drive.cell_states({word: value for word in range(drive.WORDS)}, f"xarray_{name}")
        body += [
            "",
            f"* core holding all {value & 1}{note}",
            f"vvdd_{name} vdd_{name} 0 {{vdd}}",
            f"vvdda_{name} vdda_{name} 0 {array_level}",
            *core,
            *(f"xload_{name}{bit} dout{bit}_{name} 0 cparasitic c=10f" for bit in range(drive.BITS)),
            *(line.replace("{vdd}", array_level) for line in states),
        ]
    return body


def deck():
    body = idle_cores()
    sources = [f"vvdd_{name}" for name in DATA] + [f"vvdda_{name}" for name in DATA]
    return drive.deck("koktail hold current: array and periphery supplies of idle cores", "gen_hold_current.py", body,
                      STOP, [], "hold_current.raw", max_step=10e-9, currents=sources, usage=drive.COUNTS)


if __name__ == "__main__":
    (HERE / "hold_current.sp").write_text("\n".join(deck()) + "\n")
