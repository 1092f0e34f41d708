import importlib.util
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "run_flow.py"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)

VARIANT = Path("ihp-sg13g2/kt_ctrl/base")


def lay_out(folder, slow, fast, metrics="flow_route_clean.json", drc=None):
    """A finished run folder with the given case files in place of the flow's reports."""
    reports = folder / "reports" / VARIANT
    logs = folder / "logs" / VARIANT
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for corner, case in (("slow", slow), ("fast", fast)):
        if case:
            shutil.copy(CASES / case, reports / f"6_corner_{corner}.rpt")
    if metrics:
        shutil.copy(CASES / metrics, logs / "5_2_route.json")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    return reports, logs


class CornerReport(unittest.TestCase):

    def test_known_answer(self):
        figures = run_flow.read_corner_report(CASES / "flow_corner_a.rpt")
        self.assertAlmostEqual(figures["setup"], 0.186, places=6)
        self.assertAlmostEqual(figures["hold"], 0.464, places=6)
        self.assertAlmostEqual(figures["core_outputs"], 0.186, places=6)
        self.assertAlmostEqual(figures["core_arrival"], 1.014, places=6)

    def test_violated_keeps_sign(self):
        figures = run_flow.read_corner_report(CASES / "flow_corner_violated.rpt")
        self.assertAlmostEqual(figures["setup"], -0.250, places=6)
        self.assertAlmostEqual(figures["hold"], -0.040, places=6)
        self.assertAlmostEqual(figures["core_arrival"], 1.450, places=6)

    def test_bad_reports_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = Path(folder) / "empty.rpt"
            empty.write_text("")
            for path in (CASES / "flow_corner_garbled.rpt", CASES / "flow_corner_cut.rpt",
                         empty, Path(folder) / "absent.rpt"):
                with self.subTest(path=path.name):
                    with self.assertRaises(run_flow.ReportError):
                        run_flow.read_corner_report(path)


class WorstOverCorners(unittest.TestCase):

    def worst(self, slow, fast):
        with tempfile.TemporaryDirectory() as folder:
            reports, _ = lay_out(Path(folder), slow, fast)
            setup, hold, _ = run_flow.worst_slacks(reports)
            return setup, hold

    def test_both_orders(self):
        # a has the worse setup slack, b the worse hold slack
        for slow, fast in (("flow_corner_a.rpt", "flow_corner_b.rpt"), ("flow_corner_b.rpt", "flow_corner_a.rpt")):
            with self.subTest(slow=slow):
                setup, hold = self.worst(slow, fast)
                self.assertAlmostEqual(setup, 0.186, places=6)
                self.assertAlmostEqual(hold, 0.184, places=6)

    def test_negative_wins_both_orders(self):
        for slow, fast in (("flow_corner_violated.rpt", "flow_corner_b.rpt"), ("flow_corner_b.rpt", "flow_corner_violated.rpt")):
            with self.subTest(slow=slow):
                setup, hold = self.worst(slow, fast)
                self.assertAlmostEqual(setup, -0.250, places=6)
                self.assertAlmostEqual(hold, -0.040, places=6)

    def test_missing_corner_fails(self):
        with self.assertRaises(run_flow.ReportError):
            self.worst("flow_corner_a.rpt", None)


class RouteViolations(unittest.TestCase):

    def count(self, metrics, drc=None):
        with tempfile.TemporaryDirectory() as folder:
            reports, logs = lay_out(Path(folder), None, None, metrics, drc)
            return run_flow.route_violations(logs, reports)

    def test_clean(self):
        self.assertEqual(self.count("flow_route_clean.json"), 0)

    def test_dirty(self):
        self.assertEqual(self.count("flow_route_dirty.json", "flow_route_drc.rpt"), 3)

    def test_larger_of_metric_and_report(self):
        self.assertEqual(self.count("flow_route_clean.json", "flow_route_drc.rpt"), 3)
        self.assertEqual(self.count("flow_route_dirty.json"), 3)

    def test_bad_metrics_fail(self):
        for metrics in ("flow_route_nokey.json", "flow_route_garbled.json", None):
            with self.subTest(metrics=metrics):
                with self.assertRaises(run_flow.ReportError):
                    self.count(metrics)

    def test_missing_drc_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            reports, logs = lay_out(Path(folder), None, None)
            (reports / "5_route_drc.rpt").unlink()
            with self.assertRaises(run_flow.ReportError):
                run_flow.route_violations(logs, reports)


class Script(unittest.TestCase):

    def run_script(self, folder):
        return subprocess.run([sys.executable, str(SCRIPT), "--reports-only", "--run", str(folder)],
                              capture_output=True, text=True)

    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            lay_out(Path(folder), "flow_corner_a.rpt", "flow_corner_b.rpt")
            done = self.run_script(folder)
            self.assertEqual(done.returncode, 0, done.stderr)
            figures = [line for line in done.stdout.splitlines() if not line.startswith("#")]
            self.assertEqual(figures, ["setup_slack_ns = 0.186", "hold_slack_ns = 0.184", "route_violations = 0"])

    def test_empty_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)

    def test_missing_rtl_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(SCRIPT), "--rtl", str(Path(folder) / "nothing"),
                                   "--run", str(Path(folder) / "run")], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)
            self.assertIn("missing", done.stderr)

    def test_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            lay_out(Path(folder), "flow_corner_a.rpt", "flow_corner_garbled.rpt")
            done = self.run_script(folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
