import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE)]

import kt_wave as wave  # noqa: E402


class RawFile(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        shutil.copy(HERE / "cases" / "ramps.sp", cls.folder)
        done = subprocess.run(["ngspice", "-b", "ramps.sp"], cwd=cls.folder, capture_output=True, text=True)
        if done.returncode != 0 or not (cls.folder / "ramps.raw").is_file():
            raise RuntimeError(f"ngspice failed on ramps.sp: {done.stdout[-500:]} {done.stderr[-500:]}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_known_edges(self):
        waves = wave.read_raw(self.folder / "ramps.raw")
        time = waves["time"]
        rising = wave.crossings(time, wave.vector(waves, "a"), 0.5, 1)
        falling = wave.crossings(time, wave.vector(waves, "b"), 0.5, -1)
        self.assertEqual(len(rising), 1)
        self.assertAlmostEqual(rising[0], 1.5e-9, delta=1e-12)
        self.assertEqual(len(falling), 1)
        self.assertAlmostEqual(falling[0], 4.0e-9, delta=1e-12)

    def test_edge_direction(self):
        waves = wave.read_raw(self.folder / "ramps.raw")
        self.assertEqual(len(wave.crossings(waves["time"], wave.vector(waves, "a"), 0.5, -1)), 0)
        self.assertEqual(len(wave.crossings(waves["time"], wave.vector(waves, "b"), 0.5, 1)), 0)

    def test_level_share(self):
        waves = wave.read_raw(self.folder / "ramps.raw")
        time, a = waves["time"], wave.vector(waves, "a")
        self.assertAlmostEqual(wave.first_crossing(time, a, 0.25, 1, 0), 1.25e-9, delta=1e-12)
        self.assertAlmostEqual(wave.value_at(time, wave.vector(waves, "b"), 3.5e-9), 0.75, delta=1e-3)

    def test_mean_current(self):
        waves = wave.read_raw(self.folder / "ramps.raw")
        # va feeds 1 V into 1 kohm after 2 ns, and half that on average over its 1 ns ramp.
        self.assertAlmostEqual(wave.mean_current(waves, "va", 3e-9, 10e-9), 1e-3, delta=1e-6)
        self.assertAlmostEqual(wave.mean_current(waves, "va", 1e-9, 2e-9), 0.5e-3, delta=1e-5)
        with self.assertRaises(wave.WaveError):
            wave.mean_current(waves, "vb", 3e-9, 10e-9)

    def test_missing_file(self):
        with self.assertRaises(wave.WaveError):
            wave.read_raw(self.folder / "absent.raw")

    def test_cut_short(self):
        whole = (self.folder / "ramps.raw").read_bytes()
        (self.folder / "short.raw").write_bytes(whole[: len(whole) - 100])
        with self.assertRaises(wave.WaveError):
            wave.read_raw(self.folder / "short.raw")

    def test_garbled_header(self):
        whole = (self.folder / "ramps.raw").read_bytes()
        (self.folder / "garbled.raw").write_bytes(whole.replace(b"No. Points", b"No. Pts"))
        with self.assertRaises(wave.WaveError):
            wave.read_raw(self.folder / "garbled.raw")

    def test_missing_vector(self):
        waves = wave.read_raw(self.folder / "ramps.raw")
        with self.assertRaises(wave.WaveError):
            wave.vector(waves, "c")


class Levels(unittest.TestCase):
    def test_thresholds(self):
        self.assertEqual(wave.logic_level(1.1, 1.2), 1)
        self.assertEqual(wave.logic_level(0.1, 1.2), 0)
        self.assertIsNone(wave.logic_level(0.6, 1.2))

    def test_window(self):
        time = np.linspace(0, 4e-9, 5)
        values = np.array([0, 1, 0, 1, 0.0])
        self.assertAlmostEqual(wave.first_crossing(time, values, 0.5, 1, 1e-9), 2.5e-9)
        self.assertIsNone(wave.first_crossing(time, values, 0.5, 1, 3e-9))

    def test_unmeasured_figure(self):
        with self.assertRaises(wave.WaveError):
            wave.say("bench", "figure", None)


if __name__ == "__main__":
    unittest.main()
