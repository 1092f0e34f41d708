#!/usr/bin/env python3
"""Figures of the boost peak bench, from the raw file that its deck writes."""

import os

import gen_boost_peak as bench
import kt_access as access
import kt_drive as drive
import kt_wave as wave


def written(waves, supply):
    """Fails unless bit 0 of every written word ends at the level written."""
    for word, data, _ in bench.WRITES:
        level = wave.logic_level(float(access.cell(waves, word, 0)[-1]), supply)
        if level != data & 1:
            raise wave.WaveError(f"bit 0 of word {word} ends at {level}, {data & 1} was written")


def peak(waves):
    """The highest level of any WWL over the run, as the pattern bench takes it."""
    return max(wave.vector(waves, f"wwl{word}").max() for word in range(drive.WORDS))


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = bench.cycles()
    waves = wave.read_raw(folder / "boost_peak.raw")
    access.clock_edges(waves, supply, cycles)
    written(waves, supply)
    wave.say("boost_peak", "wwl_peak_v", peak(waves))
    wave.say("boost_peak", "cpu_s", access.cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    wave.post("boost_peak_post", main)
