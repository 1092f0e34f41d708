#!/usr/bin/env python3
"""Figures of the hold-current bench: VDDA and VDD currents of the idle core with each data value,
and the whole macro's standby current (both rails)."""

import gen_hold_current as plan
import kt_wave as wave


def main(folder):
    waves = wave.read_raw(folder / "hold_current.raw")
    array, macro = {}, {}
    for name in plan.DATA:
        array[name] = wave.mean_current(waves, f"vvdda_{name}", plan.SETTLE, plan.STOP)
        periphery = wave.mean_current(waves, f"vvdd_{name}", plan.SETTLE, plan.STOP)
        macro[name] = array[name] + periphery
        wave.say("hold_current", f"i_array_{name}_na", array[name] * 1e9)
        wave.say("hold_current", f"i_vdd_{name}_na", periphery * 1e9)
        wave.say("hold_current", f"i_standby_{name}_na", macro[name] * 1e9)
    wave.say("hold_current", "i_array_na", max(array.values()) * 1e9)
    wave.say("hold_current", "i_standby_na", max(macro.values()) * 1e9)


if __name__ == "__main__":
    wave.post("hold_current_post", main)
