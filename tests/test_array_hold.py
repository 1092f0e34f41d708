import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches"
sys.path[:0] = [str(BENCHES), str(HERE)]

import array_hold_post as post  # noqa: E402
import gen_array_hold as plan  # noqa: E402
import kt_wave as wave  # noqa: E402

SUPPLY = 1.2


def run(zeros=20e-9, ones=35e-9, early=100e-9, flat=False, lost=()):
    """Waves of a hold: each VDDA source delivers early before SETTLE and its own current after it (in A).
    Probed cells hold their data unless named in lost as (data name, row, bit)."""
    time = np.linspace(0, plan.STOP, 2001)
    waves = {"time": time}
    for name, current in (("zeros", zeros), ("ones", ones)):
        waves[f"i(vvdda_{name})"] = -np.where(time < plan.SETTLE, early, current)
        for row, bit in plan.PROBED:
            level = SUPPLY * (plan.DATA[name] >> bit & 1)
            if (name, row, bit) in lost:
                level = SUPPLY - level
            node = f"xarray_{name}.xr{row}_xc{bit}_q" if flat else plan.probe(name, row, bit)
            waves[f"v({node})"] = np.full_like(time, level)
    return waves


class Measure(unittest.TestCase):
    def test_known_currents(self):
        found = post.measure(run(), SUPPLY)
        self.assertAlmostEqual(found["i_array_zeros_na"], 20.0, delta=0.01)
        self.assertAlmostEqual(found["i_array_ones_na"], 35.0, delta=0.01)
        self.assertAlmostEqual(found["i_array_na"], 35.0, delta=0.01)

    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(post.measure(run(zeros=60e-9, ones=10e-9), SUPPLY)["i_array_na"], 60.0, delta=0.01)
        self.assertAlmostEqual(post.measure(run(zeros=10e-9, ones=60e-9), SUPPLY)["i_array_na"], 60.0, delta=0.01)

    def test_settling_is_left_out(self):
        found = post.measure(run(early=5e-6), SUPPLY)
        self.assertAlmostEqual(found["i_array_zeros_na"], 20.0, delta=0.01)

    def test_flat_names(self):
        self.assertAlmostEqual(post.measure(run(flat=True), SUPPLY)["i_array_na"], 35.0, delta=0.01)

    def test_lost_cell_fails(self):
        for lost in (("zeros", *plan.PROBED[0]), ("ones", *plan.PROBED[-1])):
            with self.subTest(lost=lost), self.assertRaises(wave.WaveError):
                post.measure(run(lost=(lost,)), SUPPLY)

    def test_reversed_current_fails(self):
        with self.assertRaises(wave.WaveError):
            post.measure(run(ones=-35e-9), SUPPLY)

    def test_missing_source_fails(self):
        waves = run()
        del waves["i(vvdda_ones)"]
        with self.assertRaises(wave.WaveError):
            post.measure(waves, SUPPLY)

    def test_short_run_fails(self):
        waves = {name: values[:1000] for name, values in run().items()}
        with self.assertRaises(wave.WaveError):
            post.measure(waves, SUPPLY)


class Deck(unittest.TestCase):
    def test_committed_deck_is_the_generator_output(self):
        self.assertEqual((BENCHES / "array_hold.sp").read_text(), "\n".join(plan.deck()) + "\n")

    def test_only_kit_cells_beside_the_array(self):
        instances = [line.split() for line in plan.deck() if line.startswith("x")]
        self.assertEqual({words[-1] for words in instances if len(words) > 1}, {"sg13g2_tiehi", "sg13g2_tielo"})
        self.assertEqual([words for words in instances if len(words) == 1], [["xarray_zeros"], ["xarray_ones"]])
        self.assertEqual(len(instances), 2 + 2 * 80)

    def test_every_cell_set(self):
        states = [line for line in plan.deck() if line.startswith(".ic ")]
        self.assertEqual(len(states), 2 * 256)


class MissingRun(unittest.TestCase):
    def test_no_raw_file(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            done = subprocess.run([sys.executable, str(BENCHES / "array_hold_post.py")], env=environment, capture_output=True,
                                  text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)
            self.assertIn("raw", done.stderr)


if __name__ == "__main__":
    unittest.main()
