#!/usr/bin/env python3
"""Figures of one part of the pattern bench, from the raw file that its deck writes."""

import os
from pathlib import Path

import numpy as np

import kt_access as access
import kt_drive as drive
import kt_wave as wave
import pattern_plan as plan

# d_cosim and d_source report these and run on with the controller's inputs or outputs at their first
# levels, so they fail the bench here
CONTROLLER_FAILURES = ("d_cosim failed to load", "mismatched XSPICE/co-simulator", "no controller library",
                       "D_SOURCE", "dsource will return only its initial state")

# Cells whose Q the deck saves, one starting low and one high in either part
WATCHED = [(0, 0), (1, 0)]


def controller_ran(log):
    """Fails where the run log shows that kt_ctrl was not loaded, was wired with the wrong port count, or
    that its stimulus file was not read."""
    log = Path(log)
    if not log.is_file():
        raise wave.WaveError(f"{log}: no run log")
    for line in log.read_text(errors="replace").splitlines():
        if any(failure in line for failure in CONTROLLER_FAILURES):
            raise wave.WaveError(f"{log}: kt_ctrl did not run: {line.strip()}")


def part_of(text):
    """The part that signoff ran, from its parameter (which it may print as 1.0)."""
    value = float(text)
    if not value.is_integer():
        raise wave.WaveError(f"part {text!r} is no whole number")
    try:
        return plan.check_part(int(value))
    except ValueError as error:
        raise wave.WaveError(str(error)) from None


def cells_flipped(waves, supply, part):
    """Fails unless each watched cell starts at the complement of what the part writes and ends at it,
    so that a deck that ignored the part would not pass for the other one."""
    starts = plan.start_states(part)
    for word, bit in WATCHED:
        values = access.cell(waves, word, bit)
        start, end = (wave.logic_level(float(value), supply) for value in (values[0], values[-1]))
        wanted = starts[word] >> bit & 1
        if (start, end) != (wanted, 1 - wanted):
            raise wave.WaveError(f"cell {word}.{bit} went from {start} to {end}, part {part} writes {wanted} over {1 - wanted}")


def arrivals(waves, supply, rises):
    """{cycle: the latest edge of CE, WE, A or DIN at the core after the core's rising CLK}, both at 50%,
    for every cycle in which an input moves."""
    time, found = waves["time"], {}
    pins = [wave.vector(waves, pin) for pin in drive.INPUTS]
    for index, (start, stop) in enumerate(zip(rises, [*rises[1:], time[-1]])):
        edges = [edge for values in pins for direction in (1, -1)
                 if (edge := wave.first_crossing(time, values, supply / 2, direction, start, stop)) is not None]
        if edges:
            found[index] = max(edges) - start
    if not found:
        raise wave.WaveError("no input moved after a rising CLK edge")
    return found


def arrival(waves, supply, rises):
    """The earliest of the cycles' latest input arrivals."""
    return min(arrivals(waves, supply, rises).values())


def main(folder):
    """Every read of the part counts in errors, bit by bit, and every read is timed in t_read_ns, the first
    one too, because the DOUT latches start at the complement of the first word read."""
    supply = float(os.environ["SIGNOFF_VDD"])
    part = part_of(os.environ["SIGNOFF_PART"])
    cycles = plan.cycles(part)
    waves = wave.read_raw(folder / "pattern.raw")
    controller_ran(folder / "run.log")
    cells_flipped(waves, supply, part)
    rises = access.clock_edges(waves, supply, cycles)
    to_bitline, to_address = access.after_write(waves, supply, rises, cycles)

    wave.say("pattern", "errors", access.read_errors(waves, supply, rises, cycles))
    wave.say("pattern", "t_tail_to_wwl_ns", access.write_order(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "wwl_peak_v", max(wave.vector(waves, f"wwl{word}").max() for word in range(drive.WORDS)))
    wave.say("pattern", "t_wwl_to_bitline_ns", to_bitline * 1e9)
    wave.say("pattern", "t_wwl_to_address_ns", to_address * 1e9)
    wave.say("pattern", "wordline_glitch_v", access.glitch(waves, rises, cycles))
    wave.say("pattern", "t_input_margin_ns", access.input_margin(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "t_arrival_ns", arrival(waves, supply, np.asarray(rises)) * 1e9)
    wave.say("pattern", "t_read_ns", access.read_access(waves, supply, rises, cycles, first=plan.start_dout(part)) * 1e9)
    wave.say("pattern", "cpu_s", access.cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    wave.post("pattern_post", main)
