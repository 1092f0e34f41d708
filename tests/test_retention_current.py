import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(BENCHES)]

import gen_retention_current as plan  # noqa: E402
import kt_wave as wave  # noqa: E402
import retention_current_post as post  # noqa: E402

GARBLED = b"Title: cut short\nNo. Variables: 3\nNo. Points: 100\nBinary:\n\x00\x01"


def run(currents, early=1e-6):
    """Waves in which each source named delivers early (A) before SETTLE and then its own current, given in nA."""
    time = np.linspace(0, plan.STOP, 2001)
    waves = {"time": time}
    for source, current in currents.items():
        waves[f"i({source})"] = -np.where(time < plan.SETTLE, early, current * 1e-9)
    return waves


def core_run(vdda_zeros=20.0, vdd_zeros=30.0, vdda_ones=50.0, vdd_ones=25.0, **changes):
    return run({"vvdda_zeros": vdda_zeros, "vvdd_zeros": vdd_zeros, "vvdda_ones": vdda_ones, "vvdd_ones": vdd_ones}, **changes)


BLOCKS = {"vvdd_wldrv": 10.0, "vvdd_phase": 3.0, "vvdd_predec": 1.5, "vvdd_boost": 6.0, "vvdd_replica": 0.5,
          "vvwl_wldrv": 4.0, "vvdd_tails": 2.0, "vvdd_columns_zeros": 12.0, "vvdd_columns_ones": 8.0}


def blocks_run(**changes):
    return run({**BLOCKS, **changes})


def write_raw(path, signals):
    names = list(signals)
    table = np.column_stack([signals[name] for name in names]).astype("<f8")
    header = ["Title: retention current test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'current'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def post_run(folder, *options):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2", SIGNOFF_VRET="0.7")
    return subprocess.run([sys.executable, str(BENCHES / "retention_current_post.py"), *options], env=environment,
                          capture_output=True, text=True)


class Core(unittest.TestCase):
    def test_known_answer(self):
        found = post.core_figures(core_run())
        expected = {"i_vdda_zeros_na": 20, "i_vdd_zeros_na": 30, "i_total_zeros_na": 50,
                    "i_vdda_ones_na": 50, "i_vdd_ones_na": 25, "i_total_ones_na": 75,
                    "i_vdda_na": 50, "i_vdd_na": 30, "i_total_na": 75}
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=0.01, msg=name)

    def test_worst_in_both_orders(self):
        for zeros, ones in ((40.0, 10.0), (10.0, 40.0)):
            with self.subTest(zeros=zeros, ones=ones):
                found = post.core_figures(core_run(vdda_zeros=zeros, vdda_ones=ones, vdd_zeros=zeros, vdd_ones=ones))
                self.assertAlmostEqual(found["i_vdda_na"], 40.0, delta=0.01)
                self.assertAlmostEqual(found["i_vdd_na"], 40.0, delta=0.01)
                self.assertAlmostEqual(found["i_total_na"], 80.0, delta=0.01)

    def test_total_picked_as_a_sum(self):
        # The worst total is the worse data value's sum, not the sum of the worst supplies.
        found = post.core_figures(core_run(vdda_zeros=40.0, vdd_zeros=10.0, vdda_ones=10.0, vdd_ones=20.0))
        self.assertAlmostEqual(found["i_total_na"], 50.0, delta=0.01)

    def test_current_into_vdda_kept_signed(self):
        found = post.core_figures(core_run(vdda_ones=-5.0))
        self.assertAlmostEqual(found["i_vdda_ones_na"], -5.0, delta=0.01)
        self.assertAlmostEqual(found["i_total_ones_na"], 20.0, delta=0.01)
        self.assertAlmostEqual(found["i_vdda_na"], 20.0, delta=0.01)

    def test_settling_left_out(self):
        self.assertAlmostEqual(post.core_figures(core_run(early=5e-6))["i_vdd_zeros_na"], 30.0, delta=0.01)

    def test_missing_source_fails(self):
        waves = core_run()
        del waves["i(vvdda_ones)"]
        with self.assertRaises(wave.WaveError):
            post.core_figures(waves)

    def test_short_run_fails(self):
        waves = {name: values[:1500] for name, values in core_run().items()}
        with self.assertRaises(wave.WaveError):
            post.core_figures(waves)


class Blocks(unittest.TestCase):
    def test_known_answer(self):
        found = post.block_figures(blocks_run())
        # the drivers' VWL current moves from the boost to the drivers
        expected = {"i_wldrv_na": 14, "i_phase_na": 3, "i_predec_na": 1.5, "i_boost_na": 2, "i_replica_na": 0.5,
                    "i_columns_zeros_na": 12, "i_columns_ones_na": 8, "i_columns_na": 12,
                    "i_periphery_zeros_na": 33, "i_periphery_ones_na": 29, "i_periphery_na": 33, "i_row_tails_na": 2}
        self.assertEqual(set(found), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(found[name], value, delta=0.01, msg=name)

    def test_worst_in_both_orders(self):
        for zeros, ones in ((12.0, 8.0), (8.0, 12.0)):
            with self.subTest(zeros=zeros, ones=ones):
                found = post.block_figures(blocks_run(vvdd_columns_zeros=zeros, vvdd_columns_ones=ones))
                self.assertAlmostEqual(found["i_columns_na"], 12.0, delta=0.01)
                self.assertAlmostEqual(found["i_periphery_na"], 33.0, delta=0.01)

    def test_missing_source_fails(self):
        for source in ("vvwl_wldrv", "vvdd_columns_ones", "vvdd_tails"):
            waves = blocks_run()
            del waves[f"i({source})"]
            with self.subTest(source=source), self.assertRaises(wave.WaveError):
                post.block_figures(waves)


class PostScript(unittest.TestCase):
    def test_figures_from_a_raw_file(self):
        for options, raw, waves, figure, value in (((), "retention_current.raw", core_run(), "i_total_na", 75.0),
                                                   (("--blocks",), "retention_blocks.raw", blocks_run(), "i_periphery_na", 33.0)):
            with self.subTest(raw=raw), tempfile.TemporaryDirectory() as folder:
                write_raw(Path(folder) / raw, waves)
                done = post_run(folder, *options)
                self.assertEqual(done.returncode, 0, done.stderr)
                printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
                self.assertAlmostEqual(float(printed[figure]), value, delta=0.01)

    def test_missing_or_garbled_raw_file(self):
        for options, raw in (((), "retention_current.raw"), (("--blocks",), "retention_blocks.raw")):
            for content in (None, GARBLED):
                with self.subTest(raw=raw, garbled=content is not None), tempfile.TemporaryDirectory() as folder:
                    if content is not None:
                        (Path(folder) / raw).write_bytes(content)
                    done = post_run(folder, *options)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertNotIn(" = ", done.stdout)
                    self.assertIn(raw, done.stderr)

    def test_raw_file_of_the_other_deck_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_raw(Path(folder) / "retention_current.raw", blocks_run())
            done = post_run(folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)


class Decks(unittest.TestCase):
    def test_committed_decks_are_the_generator_output(self):
        for deck, write in plan.DECKS.items():
            with self.subTest(deck=deck):
                self.assertEqual((BENCHES / deck).read_text(), "\n".join(write()) + "\n")

    def test_array_at_vret(self):
        lines = plan.core_deck()
        self.assertIn("vvdda_zeros vdda_zeros 0 {vret}", lines)
        self.assertIn("vvdda_ones vdda_ones 0 {vret}", lines)
        states = [line for line in lines if line.startswith(".ic ")]
        self.assertEqual(len(states), 2 * 256)
        self.assertEqual({line.split("=")[-1] for line in states if "xarray_ones" in line}, {"{vret}"})
        self.assertEqual({line.split("=")[-1] for line in states if "xarray_zeros" in line}, {"0"})

    def test_every_block_once_a_core(self):
        counts = {}
        for line in plan.blocks_deck():
            if line.startswith("x"):
                cell = line.split()[-1]
                counts[cell] = counts.get(cell, 0) + 1
        columns = 16 * len(plan.DATA)
        self.assertEqual({cell: counts.get(cell) for cell in ("kt_phase", "kt_predec", "kt_wldrv", "kt_boost", "kt_vwl_well")},
                         {"kt_phase": 1, "kt_predec": 2, "kt_wldrv": 16, "kt_boost": 1, "kt_vwl_well": 1})
        self.assertEqual([counts.get(cell) for cell in ("kt_precharge", "kt_sense", "kt_wdrv")], [columns] * 3)

    def test_replica_as_in_the_row_decoder(self):
        drawn = [line.split() for line in plan.ROWDEC.read_text().splitlines() if line.startswith("xrep")]
        copied = [line.split() for line in plan.replica()]
        self.assertEqual(len(copied), 22)
        self.assertEqual([words[5:] for words in copied], [words[5:] for words in drawn])

    def test_tail_devices_as_in_the_row(self):
        row = {line.split()[0]: " ".join(line.split()[5:]) for line in (ROOT / "cells" / "kt_row.spice").read_text().splitlines()
               if line.startswith(("xmt", "xml"))}
        self.assertEqual(row, {"xmt": plan.TAIL_DOWN, "xml": plan.TAIL_UP})

    def test_line_loads_as_in_the_cell(self):
        cell = ROOT / "build" / "netlists" / "kt_bitcell.spice"
        if not cell.is_file():
            self.skipTest("make netlists writes kt_bitcell.spice")
        sizes = {line.split()[0]: " ".join(line.split()[5:]) for line in cell.read_text().splitlines() if line.startswith("XM")}
        self.assertEqual((sizes["XMNW"], sizes["XMNRD"]), (plan.ACCESS, plan.READ))


if __name__ == "__main__":
    unittest.main()
