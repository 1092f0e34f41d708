#!/usr/bin/env python3
"""Figures of the array hold bench: VDDA current of the drawn array with each data value."""

import os

import gen_array_hold as plan
import kt_access as access
import kt_wave as wave


def measure(waves, supply):
    """{figure: value} of one run. Every probed cell must still hold its value at the end, or the current
    belongs to some other state."""
    found = {}
    for name, value in plan.DATA.items():
        for row, bit in plan.PROBED:
            held = access.cell(waves, row, bit, f"xarray_{name}")
            level = wave.logic_level(wave.value_at(waves["time"], held, plan.STOP), supply)
            if level != (value >> bit & 1):
                raise wave.WaveError(f"{plan.probe(name, row, bit)} lost its {value >> bit & 1} during the hold")
        current = wave.mean_current(waves, f"vvdda_{name}", plan.SETTLE, plan.STOP)
        if not current > 0:
            raise wave.WaveError(f"vvdda_{name} delivers {current:.4g} A, so the array takes no hold current from it")
        found[f"i_array_{name}_na"] = current * 1e9
    found["i_array_na"] = max(found[f"i_array_{name}_na"] for name in plan.DATA)
    return found


def main(folder):
    supply = float(os.environ["SIGNOFF_VDD"])
    for figure, value in measure(wave.read_raw(folder / "array_hold.raw"), supply).items():
        wave.say("array_hold", figure, value)


if __name__ == "__main__":
    wave.post("array_hold_post", main)
