#!/usr/bin/env python3
"""Writes array_row.sp: one row of kt_array written with a word and its inverse, each read back through one column."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
COLUMN = 0
WORD = 15
OTHER = 0
FIRST = 0x5555
HELD = FIRST ^ 0xFFFF  # every cell starts at the inverse of what is written first
LATCH_INPUT = 1.2  # fF, the LAT input of a sense stage that the bench leaves out
CONTROL_WIRE = 10  # fF, PCHB, LAT or WEN across 16 columns


def bus(name, count=drive.BITS):
    return " ".join(f"{name}{index}" for index in range(count))


def cycles():
    """A read of a 0 in the column first, so that both reads of WORD move DOUT and are timed."""
    return [("read", OTHER, HELD), ("write", WORD, FIRST), ("read", WORD, FIRST), ("write", WORD, HELD), ("read", WORD, HELD),
            ("idle", WORD, 0)]


def periphery():
    lines = [
        "* phase generator",
        "xphase clk ce we wlrep accr accw assist pchb lat wen vdd 0 kt_phase",
        "",
        "* row decoder, wordline drivers, tail gating and boost",
        "xrowdec a0 a1 a2 a3 accr accw assist",
        f"+ {bus('rwl', drive.WORDS)}",
        f"+ {bus('wwl', drive.WORDS)}",
        f"+ {bus('tail', drive.WORDS)}",
        "+ wlrep vdd 0 kt_rowdec",
        "",
        "* read through one column, and its consumer",
        f"xsense{COLUMN} rl{COLUMN} lat so{COLUMN} dout{COLUMN} vdd 0 kt_sense",
        *drive.without(drive.consumers(), {name for bit in range(drive.BITS) if bit != COLUMN
                                           for name in (f"xload{bit}", f"xwload{bit}")}),
        "",
        "* precharge and write driver of every column",
        "* Columns without a sense stage hold their keeper on, as it is while a 0 is read.",
    ]
    for bit in range(drive.BITS):
        keeper = f"so{bit}" if bit == COLUMN else "0"
        lines += [f"xprecharge{bit} rl{bit} pchb {keeper} vdd kt_precharge", f"xwdrv{bit} din{bit} wen wbl{bit} vdd 0 kt_wdrv"]
    return lines + [
        "",
        "* column controls, with the sense latches left out",
        f"xwpchb pchb 0 cparasitic c={CONTROL_WIRE}f",
        f"xwwen wen 0 cparasitic c={CONTROL_WIRE}f",
        f"xwlat lat 0 cparasitic c={CONTROL_WIRE + (drive.BITS - 1) * LATCH_INPUT:g}f",
    ]


def deck():
    saved = ["clk", f"dout{COLUMN}", f"rwl{OTHER}", f"rwl{WORD}", f"wwl{WORD}", f"rl{COLUMN}"]
    body = [
        *drive.supplied(drive.controller(cycles())),
        *periphery(),
        "",
        "* array",
        "xarray",
        f"+ {bus('wbl')}",
        f"+ {bus('rl')}",
        f"+ {bus('wwl', drive.WORDS)}",
        f"+ {bus('rwl', drive.WORDS)}",
        f"+ {bus('tail', drive.WORDS)}",
        "+ vdd vdda 0 kt_array",
        "",
        "* every cell starts at the inverse of the first word",
        *drive.cell_states({word: HELD for word in range(drive.WORDS)}, "xarray"),
    ]
    # Steps of 0.1 ns, which read_mc needed before chgtol was set, so that no cell flips for the solver alone.
    # Longer steps were not tried on this bench.
    return drive.deck("koktail array row: a word and its inverse written into one row and read through one column",
                      "gen_array_row.py", body, drive.stop_time(cycles(), drive.LAST_EDGE), saved, "array_row.raw",
                      "../cells/kt_rowdec.spice", 0.1e-9, usage=drive.COUNTS)


if __name__ == "__main__":
    (HERE / "array_row.sp").write_text("\n".join(deck()) + "\n")
