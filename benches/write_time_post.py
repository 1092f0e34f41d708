#!/usr/bin/env python3
"""Figures of the write-time bench: WWL at 50% to each flipped Q at 90% of its swing."""

import os

import gen_write_time as plan
import kt_access as access
import kt_drive as drive
import kt_wave as wave


def write_times(waves, supply, rises, cycles, word=plan.WORD):
    """(slowest flip in s, cells not holding their written value before the next edge, lowest VT lift in V)."""
    time = waves["time"]
    wordline = wave.vector(waves, f"xcore.wwl{word}")
    lift = wave.vector(waves, f"xcore.xr{word}.vt")
    cells = [wave.vector(waves, f"xcore.xr{word}.xc{bit}.q") for bit in range(drive.BITS)]
    slowest, errors, lowest, before = None, 0, None, 0
    for index, (kind, _, data) in enumerate(cycles):
        if kind != "write":
            continue
        start, end = rises[index], rises[index + 1]
        opened = wave.first_crossing(time, wordline, supply / 2, 1, start, end)
        if opened is None:
            raise wave.WaveError(f"write in cycle {index}: WWL did not open")
        peak = wave.peak(time, lift, start, end)
        lowest = peak if lowest is None else min(lowest, peak)
        for bit, node in enumerate(cells):
            wanted = data >> bit & 1
            level = wave.logic_level(wave.value_at(time, node, end - drive.SETUP), supply)
            errors += level != wanted
            if wanted == before >> bit & 1:
                continue
            done = wave.first_crossing(time, node, (0.9 if wanted else 0.1) * supply, 1 if wanted else -1, opened, end)
            taken = (end - opened) if done is None else done - opened
            slowest = taken if slowest is None else max(slowest, taken)
        before = data
    if slowest is None:
        raise wave.WaveError("no cell flipped")
    return slowest, errors, lowest


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "write_time.raw")
    rises = access.clock_edges(waves, supply, cycles)
    slowest, errors, lowest = write_times(waves, supply, rises, cycles)
    wave.say("write_time", "t_write_ns", slowest * 1e9)
    wave.say("write_time", "errors", errors)
    wave.say("write_time", "vt_lift_v", lowest)


if __name__ == "__main__":
    wave.post("write_time_post", main)
