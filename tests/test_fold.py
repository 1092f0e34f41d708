import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT / "netlist"), str(HERE)]

import gen_column as column  # noqa: E402
import gen_core as core  # noqa: E402
import gen_fold as fold  # noqa: E402
import test_netlists as netlists  # noqa: E402

CASES = HERE / "cases"


class Fold(unittest.TestCase):
    """The folded driver is kt_wldrv's devices with m={copies}, and nothing else."""

    def test_known_answer(self):
        lines = fold.fold((CASES / "fold_driver.spice").read_text())
        body = [line for line in lines if not line.startswith("*")]
        self.assertEqual(body, [
            ".subckt kt_wldrv_fold PA PB ACCR ACCW ASSIST VWL RWL WWL TAIL VDD VSS copies=1",
            "XMP WWLB PA VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m={copies}",
            "XMN WWLB PB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m={copies}",
            ".ends kt_wldrv_fold",
        ])

    def test_the_real_driver(self):
        path = ROOT / "build" / "netlists" / "kt_wldrv.spice"
        self.assertTrue(path.is_file(), f"{path} is missing: run make netlists")
        driver = netlists.subcircuits(path)["kt_wldrv"]
        folded = netlists.subcircuits(ROOT / "build" / "netlists" / "kt_wldrv_fold.spice")["kt_wldrv_fold"]
        self.assertEqual(folded[0], driver[0] + " copies=1")
        self.assertEqual(len(folded[1]), len(driver[1]))
        for plain, copied in zip(driver[1], folded[1]):
            self.assertEqual([word for word in copied if word != "m={copies}"], [word for word in plain if word != "m=1"])
            self.assertEqual(copied.count("m={copies}"), 1)

    def test_refused_drivers(self):
        for case in ("fold_driver_m2.spice", "fold_driver_resistor.spice"):
            with self.subTest(case=case), self.assertRaises(fold.FoldError):
                fold.fold((CASES / case).read_text())

    def test_missing_or_garbled_input(self):
        for text in ("", "* no subcircuit\n", ".subckt kt_wldrv PA PB\nXMP a b c d sg13_lv_pmos m=1\n",
                     ".subckt kt_wldrv PA PB\n.ends\n"):
            with self.subTest(text=text), self.assertRaises(fold.FoldError):
                fold.fold(text)

    def test_command_fails_on_a_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "fold.spice"
            done = subprocess.run([sys.executable, str(ROOT / "netlist" / "gen_fold.py"), str(Path(folder) / "none.spice"), str(target)],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertFalse(target.exists())


class Groups(unittest.TestCase):
    """Rows left out of a slice fold by the predecoded lines that they see (row r on PA[r mod 4], PB[r div 4])."""

    def test_one_row(self):
        self.assertEqual(core.fold_groups({0}), {1: [1, 2, 3], 4: [4, 8, 12], 5: [5, 6, 7, 9, 10, 11, 13, 14, 15]})

    def test_two_rows(self):
        self.assertEqual(core.fold_groups({0, 1}), {2: [2, 3], 4: [4, 8, 12], 5: [5, 9, 13], 6: [6, 7, 10, 11, 14, 15]})

    def test_far_rows(self):
        # Rows 5 and 10 share no line: each line they use moves on its own.
        groups = core.fold_groups({5, 10})
        self.assertEqual(sorted(row for rows in groups.values() for row in rows), [row for row in range(16) if row not in (5, 10)])
        self.assertEqual(groups[0], [0, 3, 12, 15])
        self.assertEqual(groups[1], [1, 13])
        self.assertEqual(groups[9], [9])

    def test_every_row_built(self):
        self.assertEqual(core.fold_groups(set(range(16))), {})


class SliceDecoder(unittest.TestCase):
    """The slices' decoder is kt_rowdec with the other rows' drivers folded, every row accounted for."""

    def test_rows_and_copies(self):
        lines = core.slice_decoder({0})
        drivers = [line.split() for line in lines if line.startswith(("xdrv", "xfold"))]
        self.assertEqual([words[0] for words in drivers], ["xdrv0", "xfold1", "xfold4", "xfold5"])
        self.assertEqual([words[-1] for words in drivers[1:]], ["copies=3", "copies=3", "copies=9"])
        self.assertEqual(drivers[3][1:3], ["PA1", "PB1"])

    def test_the_rest_of_kt_rowdec_is_kept(self):
        body = core.decoder_body()
        kept = [line for line in body if not line.startswith("xdrv")]
        self.assertEqual([line for line in core.slice_decoder({0, 1}) if not line.startswith(("xdrv", "xfold"))], kept)

    def test_wrong_or_missing_driver_fails(self):
        body = core.decoder_body()
        wrong = [line.replace("xdrv5 PA1 PB1", "xdrv5 PA2 PB1") for line in body]
        missing = [line for line in body if not line.startswith("xdrv7 ")]
        for changed in (wrong, missing):
            with self.assertRaises(core.NetlistError):
                core.slice_decoder({0}, changed)

    def test_missing_rowdec(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "kt_rowdec.spice"
            path.write_text("* no decoder\n")
            with self.assertRaises(core.NetlistError):
                core.decoder_body(path)

    def test_slice_loads_follow_the_groups(self):
        lines = core.core_slice("test_slice", [0], reads=False)
        loads = {line.split()[0]: line.split()[-1] for line in lines if line.startswith(("xwwwl", "xwrwl", "xwtail"))}
        self.assertEqual(loads, {"xwwwl1": "c=87f", "xwrwl1": "c=66f", "xwtail1": "c=12f", "xwwwl4": "c=87f", "xwrwl4": "c=66f",
                                 "xwtail4": "c=12f", "xwwwl5": "c=261f", "xwrwl5": "c=198f", "xwtail5": "c=36f"})

    def test_generated_files(self):
        self.assertEqual((ROOT / "netlist" / "koktail_slices.spice").read_text(), "\n".join(core.slices()) + "\n")
        self.assertEqual((ROOT / "netlist" / "koktail_core.spice").read_text(), "\n".join(core.core()) + "\n")
        self.assertEqual((ROOT / "netlist" / "kt_rowdec_wired.spice").read_text(), "\n".join(core.wired_decoder()) + "\n")


class Estimates(unittest.TestCase):
    """Wire estimates and the well's junction sit in the bench netlists only, never in a cell that is drawn."""

    def test_drawn_cells_hold_no_ideal_load(self):
        for text in ("\n".join(core.core()), (ROOT / "cells" / "kt_rowdec.spice").read_text()):
            self.assertNotIn("cparasitic", text)
            self.assertNotIn("kt_vwl_well", text)

    def test_every_slice_carries_the_estimates(self):
        for name, words, reads in (("one", [0], True), ("two", [0, 1], True), ("write", [0], False)):
            lines = core.core_slice(name, words, reads)
            self.assertIn("xjvwl VWL VSS kt_vwl_well", lines)
            for net in ("VWL", "WLREP", "ACCR", "PA0", "PB3", "PCHB", "LAT", "WEN"):
                self.assertEqual(sum(line.startswith(f"xw{net.lower()} {net} VSS cparasitic") for line in lines), 1, net)

    def test_the_block_benches_decoder(self):
        lines = core.wired_decoder()
        self.assertIn("+ WLREP VWL VDD VSS", lines)
        self.assertIn("xjvwl VWL VSS kt_vwl_well", lines)
        self.assertEqual(sum("cparasitic" in line for line in lines), len(core.ROW_SIDE_WIRE))


class ColumnSlice(unittest.TestCase):
    """The column slice folds the drivers of the rows that its bench does not address; those rows share lines."""

    def test_row_lines(self):
        self.assertEqual(column.row_lines((0, 15)), {0: 0, 15: 15, 1: 1, 2: 1, 3: 3, 4: 4, 8: 4, 5: 5, 6: 5, 9: 5, 10: 5,
                                                     7: 7, 11: 7, 12: 12, 13: 13, 14: 13})

    def test_read_mc_addresses_only_those_rows(self):
        sys.path.insert(0, str(ROOT / "benches"))
        import gen_read_mc as plan

        self.assertEqual({word for kind, word, _ in plan.cycles() if kind != "idle"}, set(column.ADDRESSED))

    def test_single_groups_keep_their_driver(self):
        drivers = [line.split()[0] for line in core.slice_decoder({0, 15}) if line.startswith(("xdrv", "xfold"))]
        self.assertEqual(drivers, ["xdrv0", "xfold1", "xdrv3", "xfold4", "xfold5", "xfold7", "xdrv12", "xfold13", "xdrv15"])


if __name__ == "__main__":
    unittest.main()
