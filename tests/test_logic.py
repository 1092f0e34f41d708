import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT / "benches/logic")]

import run_logic as bench  # noqa: E402

CASES = HERE / "cases"


def run(*arguments):
    with tempfile.TemporaryDirectory() as work:
        result = subprocess.run([sys.executable, str(ROOT / "benches/logic/run_logic.py"), "--work", work, *map(str, arguments)],
                                capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout, result.stderr


def figures(text):
    return {name: bench.figure(text, name) for name in ("failures", "unknown_outputs") if f"{name} =" in text}


class Figures(unittest.TestCase):
    def test_known_value(self):
        self.assertEqual(bench.figure("case a: ok\nfailures = 3\n", "failures"), 3)

    def test_missing(self):
        with self.assertRaises(bench.BenchError):
            bench.figure("case a: ok\n", "failures")

    def test_garbled(self):
        for text in ("failures = x3\n", "failures = 1.5\n", "failures = -1\n", "failures =\n"):
            with self.assertRaises(bench.BenchError):
                bench.figure(text, "failures")

    def test_printed_twice(self):
        with self.assertRaises(bench.BenchError):
            bench.figure("failures = 0\nfailures = 0\n", "failures")

    def test_case_list(self):
        output = "case a: ok\ncase b: FAILED (PASS is 1)\nchecks = 2\nfailures = 1\n"
        self.assertEqual(bench.failed_cases(output), [("b", "PASS is 1")])

    def test_case_list_disagrees(self):
        for output in ("case a: ok\nchecks = 2\nfailures = 0\n",
                       "case a: ok\ncase b: FAILED (PASS is 1)\nchecks = 2\nfailures = 0\n",
                       "checks = 0\nfailures = 0\n"):
            with self.assertRaises(bench.BenchError):
                bench.failed_cases(output)


class ResetTest(unittest.TestCase):
    def test_real_rtl(self):
        code, out, err = run("--reset-only")
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out), {"unknown_outputs": 0})

    def test_unreset_register(self):
        # The copy leaves its 16-bit data register out of the reset
        code, out, err = run("--reset-only", "--rtl", CASES / "logic_unreset.sv")
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out), {"unknown_outputs": 16})

    def test_missing_rtl(self):
        code, out, _ = run("--reset-only", "--rtl", CASES / "logic_none.sv")
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(out), {})


class LogicBench(unittest.TestCase):
    def test_real_rtl(self):
        code, out, err = run()
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out), {"failures": 0, "unknown_outputs": 0})

    def test_last_address(self):
        # Only the cases whose later reads miscompare at another address can tell it apart
        with tempfile.TemporaryDirectory() as copy:
            shutil.copytree(ROOT / "rtl", Path(copy) / "rtl")
            with open(CASES / "logic_last_address.patch") as patch:
                subprocess.run(["patch", "-s", "-p1", "-d", copy], stdin=patch, check=True)
            code, out, err = run("--rtl", Path(copy) / "rtl/kt_ctrl.sv", Path(copy) / "rtl/kt_bist.sv")
        self.assertEqual(code, 0, err)
        self.assertEqual(figures(out), {"failures": 3, "unknown_outputs": 0})
        for name in ("retention_loss", "shared_word_up", "shared_word_down"):
            self.assertIn(f"failed case {name}:", out)

    def test_missing_parameters(self):
        code, out, err = run("--params", CASES)
        self.assertNotEqual(code, 0)
        self.assertIn("koktail_tt.svh", err)
        self.assertEqual(figures(out), {})


if __name__ == "__main__":
    unittest.main()
