import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT / "benches"), str(HERE)]

import boost_peak_post as post  # noqa: E402
import gen_boost_peak as bench  # noqa: E402
import kt_drive as drive  # noqa: E402
import kt_wave as wave  # noqa: E402
import synthetic  # noqa: E402

SUPPLY = synthetic.SUPPLY


def boost_run(peaks=None, unwritten=()):
    """Writes of the bench: each WWL opens 1.5 ns after the rising edge and boosts to its peak, 1.5 V unless
    peaks {cycle: volts} says; bit 0 of each written word ends at its data unless listed in unwritten."""
    peaks = peaks or {}
    signals = synthetic.Signals(bench.cycles())
    signals.level("clk", 0.0)
    for word in range(drive.WORDS):
        signals.level(f"wwl{word}", 0.0)
    held = {word: before for word, _, before in bench.WRITES}
    for word, _, before in bench.WRITES:
        signals.level(f"xarray.xr{word}.xc0.q", SUPPLY * (before & 1))
    for index, (kind, word, data) in enumerate(bench.cycles()):
        rise = drive.edge(index)
        signals.move("clk", rise - 50e-12, SUPPLY)
        signals.move("clk", rise + drive.HIGH - 50e-12, 0.0)
        if kind != "write":
            continue
        signals.move(f"wwl{word}", rise + 1.5e-9, SUPPLY)
        signals.move(f"wwl{word}", rise + 2.5e-9, peaks.get(index, 1.5))
        signals.move(f"wwl{word}", rise + drive.HIGH, 0.0)
        if word not in unwritten and (data ^ held[word]) & 1:
            signals.move(f"xarray.xr{word}.xc0.q", rise + 3e-9, SUPPLY * (data & 1))
    return signals.waves()


def run_post(waves, log="Total analysis time (seconds) = 80.5\n"):
    with tempfile.TemporaryDirectory() as folder, \
            mock.patch.object(post.wave, "read_raw", return_value=waves), \
            mock.patch.dict(os.environ, SIGNOFF_VDD=str(SUPPLY)), \
            contextlib.redirect_stdout(io.StringIO()) as printed:
        (Path(folder) / "run.log").write_text(log)
        post.main(Path(folder))
    return printed.getvalue()


class Plan(unittest.TestCase):
    def test_committed_deck_is_current(self):
        self.assertEqual((ROOT / "benches/boost_peak.sp").read_text(), "\n".join(bench.deck()) + "\n")

    def test_a_few_writes_after_an_idle_cycle(self):
        cycles = bench.cycles()
        self.assertEqual(cycles[0][0], "idle")
        self.assertEqual(cycles[-1][0], "idle")
        self.assertEqual([kind for kind, _, _ in cycles[1:-1]], ["write"] * len(bench.WRITES))
        self.assertLessEqual(len(cycles), 8)

    def test_whole_core(self):
        lines = bench.deck()
        self.assertIn("xarray", lines)
        self.assertTrue(any(line.endswith("koktail_periphery") for line in lines))


class Peak(unittest.TestCase):
    def test_known_peak(self):
        printed = run_post(boost_run())
        self.assertIn("wwl_peak_v = 1.5\n", printed)
        self.assertIn("cpu_s = 80.5\n", printed)

    def test_highest_in_both_orders(self):
        writes = [index for index, cycle in enumerate(bench.cycles()) if cycle[0] == "write"]
        for first, second in ((writes[0], writes[-1]), (writes[-1], writes[0])):
            waves = boost_run(peaks={first: 1.58, second: 1.54})
            self.assertAlmostEqual(post.peak(waves), 1.58, delta=1e-9)

    def test_unwritten_word_fails(self):
        with self.assertRaises(wave.WaveError):
            post.written(boost_run(unwritten=[1]), SUPPLY)

    def test_missing_wordline(self):
        waves = dict(boost_run())
        del waves["v(wwl15)"]
        with self.assertRaises(wave.WaveError):
            run_post(waves)

    def test_short_run(self):
        waves = {name: values[: len(values) // 2] for name, values in boost_run().items()}
        with self.assertRaises(wave.WaveError):
            run_post(waves)

    def test_no_analysis_time(self):
        with self.assertRaises(wave.WaveError):
            run_post(boost_run(), log="Circuit: koktail boost peak\n")


if __name__ == "__main__":
    unittest.main()
