import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import rules_layouts as cases  # noqa: E402

RULES = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
COUNTS = ["lu_b", "m1_e", "m1_f", "mn_e", "mn_f", "tm2_br"]

# rules.py needs the klayout module, which may live only in the tools' own Python
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


class Measure(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        found = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True)
        if found.returncode != 0:
            raise AssertionError(f"{PYTHON} has no klayout module: {found.stderr.strip()}")
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_rules(self, name, *cells, options=()):
        path = Path(self.folder.name) / f"{name}.gds"
        cases.write(path, *cells)
        return subprocess.run([PYTHON, str(RULES), str(path), *options], capture_output=True, text=True)

    def figures(self, name, *cells, options=()):
        done = self.run_rules(name, *cells, options=options)
        self.assertEqual(done.returncode, 0, done.stderr)
        found = {}
        for line in done.stdout.splitlines():
            if " = " in line:
                key, value = line.split(" = ")
                found[key] = int(value)
        return found, done.stdout

    def expect(self, name, cells, options=(), **counts):
        found, stdout = self.figures(name, *cells, options=options)
        for rule in COUNTS:
            self.assertEqual(found[f"{rule}_violations"], counts.get(rule, 0), f"{name} {rule}\n{stdout}")
        spacing = sum(counts.get(rule, 0) for rule in COUNTS[1:])
        self.assertEqual(found["metal_spacing_violations"], spacing, stdout)
        self.assertEqual(found["violations"], spacing + counts.get("lu_b", 0), stdout)
        return found, stdout


class LatchUp(Measure):

    def test_along_a_strip(self):
        _, stdout = self.expect("lu_strip_20_1", [cases.latchup_reach(20.1)], lu_b=1)
        self.assertIn("LU.b Activ x=21.050 y=0.500: 0.1000 um2", stdout)
        self.expect("lu_strip_19_9", [cases.latchup_reach(19.9)])

    def test_round_reach(self):
        for degrees in (22.5, 45):
            with self.subTest(degrees=degrees):
                self.expect(f"lu_angle_{degrees}_19_9", [cases.latchup_angle(19.9, degrees)])
                self.expect(f"lu_angle_{degrees}_20_1", [cases.latchup_angle(20.1, degrees)], lu_b=1)

    def test_two_ties(self):
        self.expect("lu_between_19_9", [cases.latchup_between(19.9)])
        _, stdout = self.expect("lu_between_20_1", [cases.latchup_between(20.1)], lu_b=1)
        self.assertIn("x=21.100 y=0.500: 0.2000 um2", stdout)

    def test_no_substrate_tie(self):
        found, _ = self.expect("lu_no_tie", [cases.latchup_no_tie()], lu_b=1)
        self.assertEqual(found["substrate_ties"], 0)

    def test_nwell_not_judged(self):
        found, _ = self.expect("lu_nwell", [cases.latchup_in_nwell()])
        self.assertEqual(found["n_plus_areas"], 1)


class WideMetal(Measure):

    def test_metal1_space(self):
        for wide_left in (True, False):
            with self.subTest(wide_left=wide_left):
                self.expect(f"m1_21_{wide_left}", [cases.beside(1, 0.4, 0.21, 1.2, wide_left)], m1_e=1)
                self.expect(f"m1_23_{wide_left}", [cases.beside(1, 0.4, 0.23, 1.2, wide_left)])
        self.expect("m1_22", [cases.beside(1, 0.4, 0.22, 1.2)])

    def test_metal1_place(self):
        _, stdout = self.expect("m1_left", [cases.beside(1, 0.4, 0.21, 1.2)], m1_e=1)
        self.assertIn("M1.e Metal1 x=0.505 y=0.600: space 0.210 um over 1.200 um", stdout)
        _, stdout = self.expect("m1_right", [cases.beside(1, 0.4, 0.21, 1.2, wide_left=False)], m1_e=1)
        self.assertIn("M1.e Metal1 x=0.305 y=0.600: space 0.210 um over 1.200 um", stdout)

    def test_metal1_run(self):
        self.expect("m1_run_1_0", [cases.beside(1, 0.4, 0.21, 1.0)])
        for wide_left in (True, False):
            for shift in (1.1, -1.1):
                with self.subTest(wide_left=wide_left, shift=shift):
                    self.expect(f"m1_run_0_9_{wide_left}_{shift}", [cases.beside(1, 0.4, 0.21, 0.9, wide_left, offset=shift)])
                    self.expect(f"m1_run_1_2_{wide_left}_{shift}", [cases.beside(1, 0.4, 0.21, 1.2, wide_left, offset=shift)], m1_e=1)
        _, stdout = self.expect("m1_run_up", [cases.beside(1, 0.4, 0.21, 1.2, offset=1.2)], m1_e=1)
        self.assertIn("x=0.505 y=1.800: space 0.210 um over 1.200 um", stdout)
        _, stdout = self.expect("m1_run_down", [cases.beside(1, 0.4, 0.21, 1.2, offset=-1.2)], m1_e=1)
        self.assertIn("x=0.505 y=0.600: space 0.210 um over 1.200 um", stdout)

    def test_wide_part_of_a_line(self):
        for wide_low in (True, False):
            for right in (True, False):
                with self.subTest(wide_low=wide_low, neighbour_right=right):
                    name = f"m1_flush_{wide_low}_{right}"
                    _, stdout = self.expect(f"{name}_1_2", [cases.flush(1, 0.4, 1.2, 3.0, 0.21, wide_low, right)], m1_e=1)
                    self.assertIn("space 0.210 um over 1.200 um", stdout)
                    self.expect(f"{name}_0_9", [cases.flush(1, 0.4, 0.9, 3.0, 0.21, wide_low, right)])

    def test_metal1_width(self):
        self.expect("m1_width_0_30", [cases.beside(1, 0.30, 0.21, 1.2)])
        self.expect("m1_width_0_31", [cases.beside(1, 0.31, 0.21, 1.2)], m1_e=1)

    def test_each_gap_counts(self):
        self.expect("m1_both_wide", [cases.beside(1, 0.4, 0.21, 1.2, narrow=0.5)], m1_e=1)
        self.expect("m1_between", [cases.between(1, 0.4, 0.21, 1.2)], m1_e=2)
        self.expect("m1_repeated", cases.repeated(1, 0.4, 0.21, 1.2), m1_e=2)

    def test_upper_metals(self):
        for layer in (2, 3, 4, 5):
            with self.subTest(layer=layer):
                self.expect(f"m{layer}_23", [cases.beside(layer, 0.45, 0.23, 1.2)], mn_e=1)
                self.expect(f"m{layer}_23_right", [cases.beside(layer, 0.45, 0.23, 1.2, wide_left=False)], mn_e=1)
                self.expect(f"m{layer}_25", [cases.beside(layer, 0.45, 0.25, 1.2)])
                self.expect(f"m{layer}_narrow", [cases.beside(layer, 0.38, 0.23, 1.2)])

    def test_very_wide(self):
        for layer, rule in ((1, "m1_f"), (3, "mn_f")):
            with self.subTest(layer=layer):
                self.expect(f"f{layer}_59", [cases.beside(layer, 10.5, 0.59, 10.5)], **{rule: 1})
                self.expect(f"f{layer}_59_right", [cases.beside(layer, 10.5, 0.59, 10.5, wide_left=False)], **{rule: 1})
                self.expect(f"f{layer}_61", [cases.beside(layer, 10.5, 0.61, 10.5)])
                self.expect(f"f{layer}_width", [cases.beside(layer, 9.9, 0.59, 10.5)])
                self.expect(f"f{layer}_run", [cases.beside(layer, 10.5, 0.59, 9.9)])

    def test_shielded(self):
        _, stdout = self.expect("shield_3", [cases.shielded(1, 10.5, 0.59, 12, 0, 3)], m1_e=1)
        self.assertIn("space 0.200 um over 3.000 um", stdout)
        _, stdout = self.expect("shield_1_5", [cases.shielded(1, 10.5, 0.59, 12, 0, 1.5)], m1_e=1, m1_f=1)
        self.assertIn("M1.f Metal1 x=10.795 y=6.750: space 0.590 um over 10.500 um", stdout)

    def test_very_wide_also_wide(self):
        self.expect("f1_21", [cases.beside(1, 10.5, 0.21, 10.5)], m1_e=1, m1_f=1)

    def test_top_metal2(self):
        for wide_left in (True, False):
            with self.subTest(wide_left=wide_left):
                self.expect(f"tm2_49_{wide_left}", [cases.beside("top2", 5.5, 4.9, 55, wide_left, narrow=2)], tm2_br=1)
                self.expect(f"tm2_51_{wide_left}", [cases.beside("top2", 5.5, 5.1, 55, wide_left, narrow=2)])
        self.expect("tm2_run", [cases.beside("top2", 5.5, 4.9, 49, narrow=2)])
        self.expect("tm2_width", [cases.beside("top2", 4.9, 4.9, 55, narrow=2)])


class BadInput(Measure):

    def refused(self, done, words):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)
        self.assertIn(words, done.stderr)

    def test_missing_file(self):
        done = subprocess.run([PYTHON, str(RULES), str(Path(self.folder.name) / "absent.gds")], capture_output=True, text=True)
        self.refused(done, "no GDS file")

    def test_garbled_file(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_text("this is not a stream file\n" * 20)
        self.refused(subprocess.run([PYTHON, str(RULES), str(path)], capture_output=True, text=True), "cannot read")

    def test_cut_short(self):
        whole = Path(self.folder.name) / "whole.gds"
        cases.write(whole, cases.beside(1, 0.4, 0.21, 1.2))
        path = Path(self.folder.name) / "short.gds"
        path.write_bytes(whole.read_bytes()[:150])
        self.refused(subprocess.run([PYTHON, str(RULES), str(path)], capture_output=True, text=True), "cannot read")

    def test_top_cell(self):
        self.refused(self.run_rules("two_tops", *cases.two_tops()), "--top")
        self.refused(self.run_rules("no_cell", *cases.two_tops(), options=["--top", "absent"]), "no cell absent")
        self.expect("chosen_top", cases.two_tops(), options=["--top", "two"])

    def test_nothing_to_judge(self):
        metal_only = cases.Cell("top").box(cases.METAL[1], 0, 0, 2, 0.2)
        self.refused(self.run_rules("metal_only", metal_only), "LU.b has nothing to judge")
        activ_only = cases.footing(cases.Cell("top"))
        activ_only.boxes = [box for box in activ_only.boxes if box[0] != cases.METAL[1]]
        self.refused(self.run_rules("activ_only", activ_only), "no metal")


if __name__ == "__main__":
    unittest.main()
