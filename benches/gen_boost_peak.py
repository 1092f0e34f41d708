#!/usr/bin/env python3
"""Writes boost_peak.sp: a few writes on the whole core with the data that boosts WWL highest."""

from pathlib import Path

import kt_drive as drive

HERE = Path(__file__).resolve().parent
ONES = (1 << drive.BITS) - 1

# A word of ones written over zeros boosted WWL highest. At ss, 1.32 V, -40 C with the MIM at wcs the
# writes peaked at 1.5967 V for ones over zeros, 1.5797 V for the checkerboard over its inverse, 1.577 to
# 1.578 V for ones over ones and 1.5607 V for zeros over ones (a first cut of this bench with one write of
# each, extracted array). The first write after an idle cycle and the far word are among these.
# (word, data written, data held before)
WRITES = [(0, ONES, 0), (1, ONES, 0), (8, ONES, 0), (15, ONES, 0)]


def cycles():
    return [("idle", 0, 0), *(("write", word, data) for word, data, _ in WRITES), ("idle", 0, 0)]


def deck():
    saved = ["clk", *drive.INPUTS, *(f"wwl{word}" for word in range(drive.WORDS)), *(f"wbl{bit}" for bit in range(drive.BITS))]
    saved += [f"xarray.xr{word}.xc0.q" for word, _, _ in WRITES]
    held = {word: before for word, _, before in WRITES}
    body = [
        *drive.running(cycles()),
        "",
        "* the written words hold zeros, as does every other cell",
        *drive.cell_states({word: held.get(word, 0) for word in range(drive.WORDS)}),
    ]
    return drive.deck("koktail boost peak: whole-core writes for the highest boosted wordline", "gen_boost_peak.py", body,
                      drive.stop_time(cycles()), saved, "boost_peak.raw", usage="all")


if __name__ == "__main__":
    (HERE / "boost_peak.sp").write_text("\n".join(deck()) + "\n")
