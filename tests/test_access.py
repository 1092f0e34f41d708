import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE)]

import kt_wave as wave  # noqa: E402
import pattern_plan as plan  # noqa: E402
import kt_access as access  # noqa: E402
import kt_drive as drive  # noqa: E402
import synthetic  # noqa: E402

SUPPLY = synthetic.SUPPLY
CLEAN = synthetic.pattern_run()
CYCLES = plan.cycles(1)
WRITES = [index for index, cycle in enumerate(CYCLES) if cycle[0] == "write"]


def edges(waves):
    return access.clock_edges(waves, SUPPLY, CYCLES)


class Errors(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(access.read_errors(CLEAN, SUPPLY, edges(CLEAN), CYCLES), 0)

    def test_wrong_bits_counted(self):
        first_read = next(index for index, cycle in enumerate(plan.cycles(1)) if cycle[0] == "read")
        waves = synthetic.pattern_run(flipped=[(first_read, 3), (first_read + 5, 0), (first_read + 5, 15)])
        self.assertEqual(access.read_errors(waves, SUPPLY, edges(waves), CYCLES), 3)

    def test_late_data_is_an_error(self):
        # DOUT that settles after the sampling point counts as wrong.
        first_read = next(index for index, cycle in enumerate(plan.cycles(1)) if cycle[0] == "read")
        waves = synthetic.pattern_run(late_reads=[(first_read + 1, 18.5e-9)])
        self.assertEqual(access.read_errors(waves, SUPPLY, edges(waves), CYCLES), drive.BITS)


class WriteOrder(unittest.TestCase):
    def test_known_margin(self):
        self.assertAlmostEqual(access.write_order(CLEAN, SUPPLY, edges(CLEAN), CYCLES), 0.3e-9, delta=2e-12)

    def test_swapped_order_is_negative(self):
        waves = synthetic.pattern_run(tail_back=0.6e-9, wwl_closing=0.3e-9)
        self.assertAlmostEqual(access.write_order(waves, SUPPLY, edges(waves), CYCLES), -0.3e-9, delta=2e-12)

    def test_dips_are_not_edges(self):
        # A dip of TAIL before its fall, and one of WWL while boosted, leave the margin as it is.
        waves = {name: values.copy() for name, values in CLEAN.items()}
        time = CLEAN["time"]
        first = drive.edge(WRITES[0])
        waves["v(tail0)"][(time > first + 0.6e-9) & (time < first + 0.7e-9)] = 0.8
        waves["v(wwl0)"][(time > first + 5e-9) & (time < first + 5.1e-9)] = 0.8
        self.assertAlmostEqual(access.write_order(waves, SUPPLY, edges(waves), CYCLES), 0.3e-9, delta=2e-12)

    def test_worst_in_both_orders(self):
        for cycle in (WRITES[0], WRITES[15]):
            waves = synthetic.pattern_run(late_tails=[(cycle, 0.25e-9)])
            self.assertAlmostEqual(access.write_order(waves, SUPPLY, edges(waves), CYCLES), 0.05e-9, delta=2e-12)


class AfterWrite(unittest.TestCase):
    def test_known_gaps(self):
        to_bitline, to_address = access.after_write(CLEAN, SUPPLY, edges(CLEAN), CYCLES)
        # WWL is below 10% 90 ps into its fall at 0.49 ns; WBL is 10% up 10 ps into its rise at 1.5 ns.
        self.assertAlmostEqual(to_bitline, 1.51e-9 - 0.58e-9, delta=2e-12)
        # The next address edge is 0.55 ns after the next rising edge, 10 ns after the falling one.
        self.assertAlmostEqual(to_address, 10.55e-9 - 0.58e-9, delta=2e-12)


    def test_worst_in_both_orders(self):
        for cycle in (1, 14):
            waves = synthetic.pattern_run(late_closings=[(cycle, 0.4e-9)])
            to_bitline, to_address = access.after_write(waves, SUPPLY, edges(waves), CYCLES)
            self.assertAlmostEqual(to_bitline, 1.51e-9 - 0.98e-9, delta=2e-12)
            self.assertAlmostEqual(to_address, 10.55e-9 - 0.98e-9, delta=2e-12)


class Glitch(unittest.TestCase):
    def test_clean_run(self):
        self.assertAlmostEqual(access.glitch(CLEAN, edges(CLEAN), CYCLES), 0.0, delta=1e-9)

    def test_wrong_row(self):
        waves = dict(CLEAN)
        name = "v(rwl7)"
        waves[name] = CLEAN[name].copy()
        waves[name][(CLEAN["time"] > drive.edge(3)) & (CLEAN["time"] < drive.edge(3) + 1e-9)] = 0.4
        self.assertAlmostEqual(access.glitch(waves, edges(waves), CYCLES), 0.4, delta=1e-9)


    def test_worst_in_both_orders(self):
        for first, second in ((3, 30), (30, 3)):
            waves = {name: values.copy() for name, values in CLEAN.items()}
            for cycle, level, line in ((first, 0.3, "v(rwl7)"), (second, 0.4, "v(wwl9)")):
                inside = (CLEAN["time"] > drive.edge(cycle)) & (CLEAN["time"] < drive.edge(cycle) + 1e-9)
                waves[line][inside] = level
            self.assertAlmostEqual(access.glitch(waves, edges(waves), CYCLES), 0.4, delta=1e-9)


class InputMargin(unittest.TestCase):
    def test_known_margin(self):
        self.assertAlmostEqual(access.input_margin(CLEAN, SUPPLY, edges(CLEAN), CYCLES), 0.95e-9, delta=2e-12)

    def test_late_access_opening(self):
        waves = synthetic.pattern_run(access=0.8e-9)
        self.assertAlmostEqual(access.input_margin(waves, SUPPLY, edges(waves), CYCLES), 0.25e-9, delta=2e-12)


    def test_worst_in_both_orders(self):
        # Address edges move in every write cycle of the first half; a late one in either place counts.
        for cycle in (1, 15):
            waves = synthetic.pattern_run(late_inputs=[(cycle, 0.5e-9)])
            self.assertAlmostEqual(access.input_margin(waves, SUPPLY, edges(waves), CYCLES), 0.45e-9, delta=2e-12)


class ReadAccess(unittest.TestCase):
    def test_known_delay(self):
        self.assertAlmostEqual(access.read_access(CLEAN, SUPPLY, edges(CLEAN), CYCLES), 1.0e-9, delta=2e-12)

    def test_not_doubled(self):
        waves = synthetic.pattern_run(read_delay=2.0e-9)
        self.assertAlmostEqual(access.read_access(waves, SUPPLY, edges(waves), CYCLES), 2.0e-9, delta=2e-12)

    def test_worst_in_both_orders(self):
        reads = [index for index, cycle in enumerate(plan.cycles(1)) if cycle[0] == "read"]
        for cycle in (reads[1], reads[-1]):
            waves = synthetic.pattern_run(late_reads=[(cycle, 0.5e-9)])
            self.assertAlmostEqual(access.read_access(waves, SUPPLY, edges(waves), CYCLES), 1.5e-9, delta=2e-12)


    def test_dout_ahead_of_the_wordline(self):
        waves = synthetic.pattern_run(read_delay=-0.2e-9)
        self.assertAlmostEqual(access.read_access(waves, SUPPLY, edges(waves), CYCLES), 0.0, delta=1e-15)

    def test_dout_that_never_switches(self):
        reads = [index for index, cycle in enumerate(plan.cycles(1)) if cycle[0] == "read"]
        waves = synthetic.pattern_run(flipped=[(reads[3], 6)])
        self.assertGreater(access.read_access(waves, SUPPLY, edges(waves), CYCLES), 15e-9)


class BrokenRuns(unittest.TestCase):
    def test_missing_vector(self):
        waves = dict(CLEAN)
        del waves["v(tail3)"]
        with self.assertRaises(wave.WaveError):
            access.write_order(waves, SUPPLY, edges(waves), CYCLES)

    def test_short_run(self):
        waves = {name: values[: len(values) // 2] for name, values in CLEAN.items()}
        with self.assertRaises(wave.WaveError):
            access.clock_edges(waves, SUPPLY, CYCLES)

    def test_tail_that_never_falls(self):
        waves = dict(CLEAN)
        waves["v(tail0)"] = CLEAN["v(tail0)"] * 0 + SUPPLY
        with self.assertRaises(wave.WaveError):
            access.write_order(waves, SUPPLY, edges(waves), CYCLES)


if __name__ == "__main__":
    unittest.main()
