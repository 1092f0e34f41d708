import sys
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE)]

import gen_array_row as plan  # noqa: E402
import kt_access as access  # noqa: E402
import kt_wave as wave  # noqa: E402
import test_read_mc as column  # noqa: E402

SUPPLY = column.SUPPLY
CYCLES = plan.cycles()


def row_run(**changes):
    return column.column_run(CYCLES, plan.COLUMNS, **changes)


def measure(waves):
    rises = access.clock_edges(waves, SUPPLY, CYCLES)
    return (access.read_errors(waves, SUPPLY, rises, CYCLES, plan.COLUMNS),
            access.read_access(waves, SUPPLY, rises, CYCLES, plan.COLUMNS, "xcore.rwl"))


class ArrayRow(unittest.TestCase):
    def test_known_answer(self):
        errors, taken = measure(row_run())
        self.assertEqual(errors, 0)
        self.assertAlmostEqual(taken, 0.4e-9, delta=2e-12)

    def test_not_halved(self):
        self.assertAlmostEqual(measure(row_run(read_delay=0.8e-9))[1], 0.8e-9, delta=2e-12)

    def test_both_reads_timed(self):
        # The read of the 1 (cycle 2) and the read of the 0 (cycle 4) are both timed.
        for cycle in (2, 4):
            self.assertAlmostEqual(measure(row_run(late_reads=[(cycle, 0.5e-9)]))[1], 0.9e-9, delta=2e-12)

    def test_unwritten_bit_counted(self):
        for cycle in (2, 4):
            for bit in (0, 15):
                self.assertEqual(measure(row_run(flipped=[(cycle, bit)]))[0], 1)

    def test_missing_output(self):
        waves = row_run()
        del waves["v(dout15)"]
        with self.assertRaises(wave.WaveError):
            measure(waves)

    def test_missing_or_garbled_raw_file(self):
        for done in column.post_runs("array_row_post.py", "array_row.raw"):
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)
            self.assertIn("array_row.raw", done.stderr)

    def test_deck(self):
        self.assertEqual((HERE.parent / "benches" / "array_row.sp").read_text(), "\n".join(plan.deck()) + "\n")


if __name__ == "__main__":
    unittest.main()
