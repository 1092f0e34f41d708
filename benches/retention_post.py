#!/usr/bin/env python3
"""Figures of the retention bench: bits read back wrong, the cells' split at the end of the hold,
the array current in the hold, and both supplies at the first read. Give --hold SECONDS for a deck
written with another hold than gen_retention.HOLD."""

import argparse
import os

import gen_retention as plan
import kt_access as access
import kt_drive as drive
import kt_wave as wave


def cell_split(waves, when):
    """The smallest |Q - QB| over the held cells at a time, in V."""
    time = waves["time"]
    return min(abs(wave.value_at(time, wave.vector(waves, f"xcore.xr{word}.xc{bit}.q"), when)
                   - wave.value_at(time, wave.vector(waves, f"xcore.xr{word}.xc{bit}.qb"), when))
               for word in plan.WRITTEN for bit in range(drive.BITS))


def retention_figures(waves, supply, read_level, hold=plan.HOLD):
    """{figure: value} of a run, in the units printed."""
    cycles = plan.cycles()
    rises = access.clock_edges(waves, supply, cycles)
    first_read = rises[[kind for kind, _, _ in cycles].index("read")]
    if first_read < plan.raised(hold):
        raise wave.WaveError("the clock ran during the hold")
    end_of_hold = plan.LOWERED + hold
    time = waves["time"]
    return {
        "errors": access.read_errors(waves, read_level, rises, cycles),
        "split_mv": cell_split(waves, end_of_hold) * 1e3,
        "i_hold_na": wave.mean_current(waves, "vvdda", end_of_hold - hold / 2, end_of_hold) * 1e9,
        "vdd_at_read_v": wave.value_at(time, wave.vector(waves, "vdd"), first_read),
        "vdda_at_read_v": wave.value_at(time, wave.vector(waves, "vdda"), first_read),
    }


def main(folder, hold):
    supply = float(os.environ["SIGNOFF_VDD"])
    read_level = float(os.environ["SIGNOFF_VREAD"])
    waves = wave.read_raw(folder / "retention.raw")
    for name, value in retention_figures(waves, supply, read_level, hold).items():
        wave.say("retention", name, value)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", type=float, default=plan.HOLD, choices=sorted(plan.DECKS), help="the deck's hold in s")
    hold = parser.parse_args().hold
    wave.post("retention_post", lambda folder: main(folder, hold))
