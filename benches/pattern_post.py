#!/usr/bin/env python3
"""Figures of the pattern bench, from the raw file that its deck writes."""

import os
from pathlib import Path

import numpy as np

import kt_access as access
import kt_drive as drive
import kt_wave as wave
import pattern_plan as plan

# d_cosim reports these and runs on with the controller's outputs low, so they fail the bench here
CONTROLLER_FAILURES = ("d_cosim failed to load", "mismatched XSPICE/co-simulator", "no controller library")


def controller_ran(log):
    """Fails where the run log shows that kt_ctrl was not loaded, or was wired with the wrong port count."""
    log = Path(log)
    if not log.is_file():
        raise wave.WaveError(f"{log}: no run log")
    for line in log.read_text(errors="replace").splitlines():
        if any(failure in line for failure in CONTROLLER_FAILURES):
            raise wave.WaveError(f"{log}: kt_ctrl did not run: {line.strip()}")


def input_arrival(waves, supply, rises):
    """The latest time from a rising CLK edge to an edge of CE, WE, A or DIN at the core, both at 50%."""
    time, latest = waves["time"], None
    for pin in drive.INPUTS:
        values = wave.vector(waves, pin)
        for direction in (1, -1):
            for when in wave.crossings(time, values, supply / 2, direction):
                before = rises[rises < when]
                if before.size:
                    taken = float(when - before[-1])
                    latest = taken if latest is None else max(latest, taken)
    if latest is None:
        raise wave.WaveError("no input moved after a rising CLK edge")
    return latest


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "pattern.raw")
    controller_ran(folder / "run.log")
    rises = access.clock_edges(waves, supply, cycles)
    to_bitline, to_address = access.after_write(waves, supply, rises, cycles)
    wave.say("pattern", "errors", access.read_errors(waves, supply, rises, cycles))
    wave.say("pattern", "t_tail_to_wwl_ns", access.write_order(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "wwl_peak_v", max(wave.vector(waves, f"wwl{word}").max() for word in range(drive.WORDS)))
    wave.say("pattern", "t_wwl_to_bitline_ns", to_bitline * 1e9)
    wave.say("pattern", "t_wwl_to_address_ns", to_address * 1e9)
    wave.say("pattern", "wordline_glitch_v", access.glitch(waves, rises, cycles))
    wave.say("pattern", "t_input_margin_ns", access.input_margin(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "t_input_arrival_ns", input_arrival(waves, supply, np.asarray(rises)) * 1e9)
    wave.say("pattern", "t_read_ns", access.read_access(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "cpu_s", access.cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    wave.post("pattern_post", main)
