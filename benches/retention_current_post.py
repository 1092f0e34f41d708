#!/usr/bin/env python3
"""Figures of the retention-current benches in nA: both supplies of the idle core with VDDA at vret, or with
--blocks, the VDD current of each periphery block."""

import argparse

import gen_retention_current as plan
import kt_wave as wave


def mean(waves, source):
    return wave.mean_current(waves, source, plan.SETTLE, plan.STOP) * 1e9


def core_figures(waves):
    """{figure: nA}. VDDA stays signed, because WBL and RL sit at VDD and leak into the cells, which can push
    current back into a low VDDA."""
    found = {}
    for name in plan.DATA:
        found[f"i_vdda_{name}_na"] = mean(waves, f"vvdda_{name}")
        found[f"i_vdd_{name}_na"] = mean(waves, f"vvdd_{name}")
        found[f"i_total_{name}_na"] = found[f"i_vdda_{name}_na"] + found[f"i_vdd_{name}_na"]
    for figure in ("vdda", "vdd", "total"):
        found[f"i_{figure}_na"] = max(found[f"i_{figure}_{name}_na"] for name in plan.DATA)
    return found


def block_figures(waves):
    """{figure: nA}. The periphery's sum leaves out the row tails, which the array draws from VDD."""
    found = {f"i_{block}_na": mean(waves, plan.supply(block)) for block in plan.BLOCKS}
    row_vwl = mean(waves, plan.ROW_VWL)
    found["i_wldrv_na"] += row_vwl
    found["i_boost_na"] -= row_vwl
    shared = sum(found.values())
    for name in plan.DATA:
        found[f"i_columns_{name}_na"] = mean(waves, plan.supply(plan.columns(name)))
    found["i_columns_na"] = max(found[f"i_columns_{name}_na"] for name in plan.DATA)
    for name in plan.DATA:
        found[f"i_periphery_{name}_na"] = shared + found[f"i_columns_{name}_na"]
    found["i_periphery_na"] = max(found[f"i_periphery_{name}_na"] for name in plan.DATA)
    found["i_row_tails_na"] = mean(waves, plan.TAILS)
    return found


def main(folder, blocks):
    bench, measure = ("retention_blocks", block_figures) if blocks else ("retention_current", core_figures)
    figures = measure(wave.read_raw(folder / f"{bench}.raw"))
    for name, value in figures.items():
        wave.say(bench, name, value)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks", action="store_true", help="read retention_blocks.raw")
    blocks = parser.parse_args().blocks
    wave.post("retention_current_post", lambda folder: main(folder, blocks))
