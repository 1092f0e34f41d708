#!/usr/bin/env python3
"""Figures of the pattern bench, from the raw file that its deck writes."""

import os

import kt_access as access
import kt_drive as drive
import kt_wave as wave
import pattern_plan as plan


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    cycles = plan.cycles()
    waves = wave.read_raw(folder / "pattern.raw")
    rises = access.clock_edges(waves, supply, cycles)
    to_bitline, to_address = access.after_write(waves, supply, rises, cycles)
    wave.say("pattern", "errors", access.read_errors(waves, supply, rises, cycles))
    wave.say("pattern", "t_tail_to_wwl_ns", access.write_order(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "wwl_peak_v", max(wave.vector(waves, f"wwl{word}").max() for word in range(drive.WORDS)))
    wave.say("pattern", "t_wwl_to_bitline_ns", to_bitline * 1e9)
    wave.say("pattern", "t_wwl_to_address_ns", to_address * 1e9)
    wave.say("pattern", "wordline_glitch_v", access.glitch(waves, rises, cycles))
    wave.say("pattern", "t_input_margin_ns", access.input_margin(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "t_read_ns", access.read_access(waves, supply, rises, cycles) * 1e9)
    wave.say("pattern", "cpu_s", access.cpu_seconds(folder / "run.log"))


if __name__ == "__main__":
    wave.post("pattern_post", main)
