#!/usr/bin/env python3
"""Figures of the core-row bench: bits read back wrong and the read time through the core's pins."""

import os

import gen_array_row as plan
import kt_access as access
import kt_wave as wave


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "array_row.raw")
    rises = access.clock_edges(waves, supply, cycles)
    wave.say("array_row", "errors", access.read_errors(waves, supply, rises, cycles, plan.COLUMNS))
    wave.say("array_row", "t_read_ns", access.read_access(waves, supply, rises, cycles, plan.COLUMNS, "xcore.rwl") * 1e9)


if __name__ == "__main__":
    wave.post("array_row_post", main)
