import sys
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE)]

import gen_retention as plan  # noqa: E402
import kt_access as access  # noqa: E402
import kt_drive as drive  # noqa: E402
import kt_wave as wave  # noqa: E402
import retention_post as post  # noqa: E402

SUPPLY = 1.32
RETAIN = 0.85
READ = 1.08
STEP = 20e-12


def retention_run(splits=None, flipped=(), hold_current=50e-9, clock_in_hold=False, hold=plan.HOLD):
    """A clean run of the plan: every cell holds its word, Q and QB at the array supply and 0, and DOUT
    follows each read 1 ns after the rising edge. splits {(word, bit): V} lowers one node of those cells
    in the hold, flipped holds (read cycle, bit) read wrong, and VDDA draws hold_current through the hold."""
    starts = plan.starts(hold)
    end_of_hold = plan.LOWERED + hold
    time = np.unique(np.concatenate([np.arange(0, 2 * plan.LOWERED, STEP), np.linspace(0, end_of_hold, 1001),
                                     np.arange(end_of_hold, plan.stop_time(hold) + STEP / 2, STEP)]))

    def pwl(points):
        times, levels = zip(*points)
        return np.interp(time, times, levels)

    clock = [(0.0, 0.0)]
    edges = list(starts) + ([plan.LOWERED + hold / 2] if clock_in_hold else [])
    for rise in sorted(edges):
        clock += [(rise, 0.0), (rise + 0.1e-9, READ), (rise + drive.HIGH, READ), (rise + drive.HIGH + 0.1e-9, 0.0)]
    lowering = plan.LOWERED - plan.RAMP
    array = [(0.0, SUPPLY), (lowering, SUPPLY), (plan.LOWERED, RETAIN), (end_of_hold, RETAIN), (plan.raised(hold), READ),
             (time[-1], READ)]
    waves = {"time": time, "v(clk)": pwl(clock), "v(vdda)": pwl(array),
             "v(vdd)": pwl([(0.0, SUPPLY), (end_of_hold, SUPPLY), (plan.raised(hold), READ), (time[-1], READ)])}
    waves["i(vvdda)"] = np.where((time > plan.LOWERED) & (time < end_of_hold + plan.RAMP / 2), -hold_current, -1e-6)

    splits = dict(splits or {})
    for word, value in plan.WRITTEN.items():
        for bit in range(drive.BITS):
            high = waves["v(vdda)"].copy()
            if (word, bit) in splits:
                inside = (time > plan.LOWERED) & (time < end_of_hold + plan.RAMP / 2)
                high[inside] = splits[word, bit]
            one = value >> bit & 1
            waves[f"v(xcore.xr{word}.xc{bit}.q)"] = high if one else np.zeros_like(time)
            waves[f"v(xcore.xr{word}.xc{bit}.qb)"] = np.zeros_like(time) if one else high

    dout = {bit: [(0.0, 0.0)] for bit in range(drive.BITS)}
    for index, (kind, _, data) in enumerate(plan.cycles()):
        if kind != "read":
            continue
        value = data ^ sum(1 << bit for cycle, bit in flipped if cycle == index)
        for bit in range(drive.BITS):
            level = READ * (value >> bit & 1)
            dout[bit] += [(starts[index] + 1e-9, dout[bit][-1][1]), (starts[index] + 1.1e-9, level)]
    for bit, points in dout.items():
        waves[f"v(dout{bit})"] = pwl(points + [(time[-1], points[-1][1])])
    return waves


def figures(waves, hold=plan.HOLD):
    return post.retention_figures(waves, SUPPLY, READ, hold)


class Plan(unittest.TestCase):
    def test_last_access_before_the_hold_is_a_write(self):
        cycles, starts = plan.cycles(), plan.starts()
        self.assertEqual(cycles[0][0], "write")
        self.assertLess(starts[0] + drive.PERIOD, plan.LOWERED)
        self.assertGreater(starts[1], plan.raised())
        self.assertEqual(sorted(word for kind, word, _ in cycles if kind == "read"), sorted(plan.WRITTEN))

    def test_hold_outlasts_the_ramps(self):
        self.assertGreaterEqual(plan.HOLD, 10 * plan.RAMP)
        self.assertGreaterEqual(plan.LONG_HOLD, 1e-3)


class Figures(unittest.TestCase):
    def test_clean_run(self):
        found = figures(retention_run())
        self.assertEqual(found["errors"], 0)
        self.assertAlmostEqual(found["split_mv"], RETAIN * 1e3, delta=1e-6)
        self.assertAlmostEqual(found["i_hold_na"], 50, delta=1e-6)
        self.assertAlmostEqual(found["vdd_at_read_v"], READ, delta=1e-9)
        self.assertAlmostEqual(found["vdda_at_read_v"], READ, delta=1e-9)

    def test_long_hold(self):
        found = figures(retention_run(splits={(1, 2): 0.5}, hold=plan.LONG_HOLD), plan.LONG_HOLD)
        self.assertEqual(found["errors"], 0)
        self.assertAlmostEqual(found["split_mv"], 500, delta=1e-6)
        self.assertAlmostEqual(found["i_hold_na"], 50, delta=1e-6)

    def test_hold_of_another_deck_fails(self):
        with self.assertRaises(wave.WaveError):
            figures(retention_run(hold=plan.HOLD), plan.LONG_HOLD)

    def test_current_not_halved(self):
        self.assertAlmostEqual(figures(retention_run(hold_current=100e-9))["i_hold_na"], 100, delta=1e-6)

    def test_smallest_split_in_both_orders(self):
        for splits in ({(0, 0): 0.4, (1, 5): 0.3}, {(0, 0): 0.3, (1, 5): 0.4}):
            self.assertAlmostEqual(figures(retention_run(splits))["split_mv"], 300, delta=1e-6)

    def test_wrong_bits_counted(self):
        self.assertEqual(figures(retention_run(flipped=[(1, 3), (2, 15)]))["errors"], 2)

    def test_clock_in_the_hold_fails(self):
        with self.assertRaises(wave.WaveError):
            figures(retention_run(clock_in_hold=True))

    def test_missing_cell(self):
        waves = retention_run()
        del waves["v(xcore.xr1.xc4.qb)"]
        with self.assertRaises(wave.WaveError):
            figures(waves)


if __name__ == "__main__":
    unittest.main()
