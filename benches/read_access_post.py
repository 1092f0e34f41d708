#!/usr/bin/env python3
"""Figures of the read-access bench."""

import os

import gen_read_access as plan
import kt_access as access
import kt_wave as wave


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "read_access.raw")
    rises = access.clock_edges(waves, supply, cycles)
    wave.say("read_access", "t_read_ns", access.read_access(waves, supply, rises, cycles) * 1e9)
    wave.say("read_access", "errors", access.read_errors(waves, supply, rises, cycles))
    wave.say("read_access", "wordline_glitch_v", access.glitch(waves, rises, cycles))


if __name__ == "__main__":
    wave.post("read_access_post", main)
