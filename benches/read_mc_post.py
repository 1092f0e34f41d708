#!/usr/bin/env python3
"""Figures of the read mismatch bench: read time, bits read wrong, and the read-line margin of the reads of a 0."""

import os

import numpy as np

import gen_read_mc as plan
import kt_access as access
import kt_wave as wave


def sense_trip(waves, supply, bit):
    """The RL level at which the column's sense stage switches, in V.
    It is taken at every crossing of SO through half the supply, rising while RL falls in a read of a 1
    and falling while RL is precharged again. The stage's delay moves the two apart by about as much
    either way, so their mean stands for the static trip, with the stage's own mismatch."""
    time = waves["time"]
    line, out = wave.vector(waves, f"xcore.rl{bit}"), wave.vector(waves, f"xcore.so{bit}")
    levels = {}
    for direction in (1, -1):
        when = wave.crossings(time, out, supply / 2, direction)
        if not when.size:
            raise wave.WaveError(f"SO{bit} never {'rose' if direction > 0 else 'fell'} through half the supply")
        levels[direction] = float(np.mean(np.interp(when, time, line)))
    return (levels[1] + levels[-1]) / 2


def read_line_margin(waves, supply, rises, cycles, bits=plan.COLUMNS):
    """The least distance from the lowest RL in a read of a 0 to the trip of that column's sense stage, in V."""
    time, least = waves["time"], None
    for bit in bits:
        trip = sense_trip(waves, supply, bit)
        line = wave.vector(waves, f"xcore.rl{bit}")
        for index, (kind, _, expected) in enumerate(cycles):
            if kind != "read" or expected >> bit & 1:
                continue
            inside = (time >= rises[index]) & (time <= rises[index + 1])
            if not np.any(inside):
                raise wave.WaveError(f"no time point in the read of cycle {index}")
            margin = float(line[inside].min()) - trip
            least = margin if least is None else min(least, margin)
    if least is None:
        raise wave.WaveError("no read of a 0")
    return least


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "read_mc.raw")
    rises = access.clock_edges(waves, supply, cycles)
    wave.say("read_mc", "t_read_ns", access.read_access(waves, supply, rises, cycles, plan.COLUMNS, "xcore.rwl") * 1e9)
    wave.say("read_mc", "errors", access.read_errors(waves, supply, rises, cycles, plan.COLUMNS))
    wave.say("read_mc", "rl_margin_v", read_line_margin(waves, supply, rises, cycles))


if __name__ == "__main__":
    wave.post("read_mc_post", main)
