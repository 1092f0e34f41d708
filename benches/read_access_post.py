#!/usr/bin/env python3
"""Figures of the read-access bench."""

import os
import sys
from pathlib import Path

import gen_read_access as plan
import kt_access as access
import kt_wave as wave


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "read_access.raw")
    rises, _ = access.clock_edges(waves, supply, cycles)
    wave.say("read_access", "t_read_ns", access.read_access(waves, supply, rises, cycles) * 1e9)
    wave.say("read_access", "errors", access.read_errors(waves, supply, rises, cycles))
    wave.say("read_access", "wordline_glitch_v", access.glitch(waves, rises, cycles))


if __name__ == "__main__":
    try:
        main()
    except (wave.WaveError, KeyError, ValueError) as error:
        print(f"read_access_post: {error}", file=sys.stderr)
        sys.exit(1)
