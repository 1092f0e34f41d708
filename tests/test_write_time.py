import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE)]

import gen_write_time as plan  # noqa: E402
import kt_access as access  # noqa: E402
import kt_wave as wave  # noqa: E402
import synthetic  # noqa: E402
import write_time_post as post  # noqa: E402

SUPPLY = synthetic.SUPPLY
CYCLES = plan.cycles()


def measure(waves):
    rises = access.clock_edges(waves, SUPPLY, CYCLES)
    return post.write_times(waves, SUPPLY, rises, CYCLES)


class WriteTimes(unittest.TestCase):
    def test_known_time(self):
        slowest, errors, lift = measure(synthetic.write_run())
        self.assertAlmostEqual(slowest, 1.0e-9, delta=2e-12)
        self.assertEqual(errors, 0)
        self.assertAlmostEqual(lift, 0.8, delta=1e-9)

    def test_not_halved(self):
        slowest, _, _ = measure(synthetic.write_run(flip_time=2.0e-9))
        self.assertAlmostEqual(slowest, 2.0e-9, delta=2e-12)

    def test_slowest_in_both_orders(self):
        # A rising flip early in the walk, and a falling flip at its end.
        for cycle, bit in ((0, 0), (16, 15)):
            slowest, _, _ = measure(synthetic.write_run(slow=[(cycle, bit, 2.5e-9)]))
            self.assertAlmostEqual(slowest, 2.5e-9, delta=2e-12)

    def test_failed_write(self):
        slowest, errors, _ = measure(synthetic.write_run(stuck=[(3, 3)]))
        self.assertEqual(errors, 1)  # bit 3 stays 0 in cycle 3, where a 1 was written
        self.assertGreater(slowest, 15e-9)

    def test_missing_cell(self):
        waves = synthetic.write_run()
        del waves[f"v(xcore.xr{plan.WORD}.xc7.q)"]
        with self.assertRaises(wave.WaveError):
            measure(waves)


if __name__ == "__main__":
    unittest.main()
