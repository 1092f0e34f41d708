#!/usr/bin/env python3
"""Figures of the retention bench: bits read back wrong, the cells' split at the end of the hold,
the array current in the hold, and both supplies at the first read."""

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


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    read_level = float(os.environ["SIGNOFF_VREAD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "retention.raw")
    rises = access.clock_edges(waves, supply, cycles)
    if rises[2] < plan.RAISED:
        raise wave.WaveError("the clock ran during the hold")
    end_of_hold = plan.LOWERED + plan.HOLD
    wave.say("retention", "errors", access.read_errors(waves, read_level, rises, cycles))
    wave.say("retention", "split_mv", cell_split(waves, end_of_hold) * 1e3)
    wave.say("retention", "i_hold_na", wave.mean_current(waves, "vvdda", end_of_hold - plan.HOLD / 2, end_of_hold) * 1e9)
    wave.say("retention", "vdd_at_read_v", wave.value_at(waves["time"], wave.vector(waves, "vdd"), rises[2]))
    wave.say("retention", "vdda_at_read_v", wave.value_at(waves["time"], wave.vector(waves, "vdda"), rises[2]))


if __name__ == "__main__":
    wave.post("retention_post", main)
