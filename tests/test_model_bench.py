import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE)]

import kt_drive as drive  # noqa: E402
import kt_wave as wave  # noqa: E402
import model_bench as bench  # noqa: E402

CASES = HERE / "cases"
CYCLES = bench.model_cycles()
SUPPLY = 1.2
STEP = 10e-12


def testbench_log(delays=None, opening=2.0, wrong=()):
    """An Icarus log of the reference cycles: RWL opening after each edge, DOUT settling delays[cycle] after it.
    wrong holds reads whose bit 7 settles at the other value."""
    delays, lines, dout = delays or {}, [], None
    for index, (kind, _, data) in enumerate(CYCLES):
        edge = drive.FIRST_EDGE * 1e9 + index * drive.PERIOD * 1e9
        lines.append(f"edge {edge:.4f}")
        if kind != "read":
            continue
        lines.append(f"rwl {edge + opening:.4f}")
        if dout is not None:
            lines.append(f"dout {edge + opening:.4f} {'x' * 16}")
        value = data ^ (1 << 7) if index in wrong else data
        dout = f"{value:016b}"
        lines.append(f"dout {edge + opening + delays.get(index, 0.8):.4f} {dout}")
    lines.append(f"end {drive.FIRST_EDGE * 1e9 + len(CYCLES) * drive.PERIOD * 1e9:.4f}")
    return "\n".join(lines) + "\n"


def signals(points, stop=100e-9):
    """Waves from {name: [(time, level)]}, linear between the points."""
    time = np.arange(0, stop, STEP)
    found = {"time": time}
    for name, breaks in points.items():
        times, levels = zip(*breaks)
        found[f"v({name})"] = np.interp(time, times, levels)
    return found


def edge(start, low, high, width=100e-12):
    return [(start, low), (start + width, high)]


def clock(count=4):
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = 5e-9 + index * 20e-9
        points += [*edge(rise, 0.0, SUPPLY), *edge(rise + 10e-9, SUPPLY, 0.0)]
    return points


def read_run(openings):
    """Reads of words 5, 10 and 5, then idle; RWL at 50% openings[cycle] after CLK at 50%."""
    cycles = bench.read_cycles()
    points = {"clk": clock(len(cycles)), "rwl5": [(0.0, 0.0)], "rwl10": [(0.0, 0.0)]}
    for index, (kind, word, _) in enumerate(cycles):
        if kind == "read":
            start = 5e-9 + index * 20e-9 + 50e-12 + openings[index] - 50e-12
            points[f"rwl{word}"] += [*edge(start, 0.0, SUPPLY), *edge(start + 9e-9, SUPPLY, 0.0)]
    return signals(points), cycles


def write_run(closings, boost=1.5):
    """Two writes of word 0, then idle; WWL boosted while open and below 10% closings[cycle] after CLK falls at 50%."""
    cycles = bench.write_cycles()
    points = {"clk": clock(len(cycles)), "xcore.wwl0": [(0.0, 0.0)]}
    for index, (kind, _, _) in enumerate(cycles):
        if kind != "write":
            continue
        rise = 5e-9 + index * 20e-9 + 50e-12
        fall = rise + 10e-9
        # A 100 ps fall from the boosted level is below 10% of SUPPLY after (boost - 0.12) / boost of it.
        late = closings[index] - 100e-12 * (boost - 0.1 * SUPPLY) / boost
        points["xcore.wwl0"] += [*edge(rise + 2e-9, 0.0, SUPPLY), *edge(rise + 3e-9, SUPPLY, boost), *edge(fall + late, boost, 0.0)]
    return signals(points), cycles


def curve(stored_one, metastable=None):
    """An N-curve through 0, the metastable point and the stored 1, or through 0 alone."""
    q = np.linspace(-0.05, 1.25, 400)
    if metastable is None:
        return -q * 1e-6
    return -q * (q - metastable) * (q - stored_one) * 1e-5


class ModelRead(unittest.TestCase):
    def test_known_case(self):
        text = (CASES / "model_testbench.log").read_text()
        longest, errors = bench.model_read(text, CYCLES)
        self.assertAlmostEqual(longest, 0.8, delta=1e-6)
        self.assertEqual(errors, 0)

    def test_timed_from_the_wordline_not_the_edge(self):
        longest, _ = bench.model_read(testbench_log(opening=3.0, delays={3: 1.6, 4: 1.6, 5: 1.6}), CYCLES)
        self.assertAlmostEqual(longest, 1.6, delta=1e-6)

    def test_longest_in_both_orders(self):
        for slow in (3, 5):
            longest, _ = bench.model_read(testbench_log(delays={slow: 1.3}), CYCLES)
            self.assertAlmostEqual(longest, 1.3, delta=1e-6)

    def test_first_read_is_not_timed(self):
        longest, _ = bench.model_read(testbench_log(delays={2: 5.0}), CYCLES)
        self.assertAlmostEqual(longest, 0.8, delta=1e-6)

    def test_wrong_bit_fails(self):
        with self.assertRaises(wave.WaveError):
            bench.model_read(testbench_log(wrong=(4,)), CYCLES)

    def test_wrong_first_read_is_counted(self):
        _, errors = bench.model_read(testbench_log(wrong=(2,)), CYCLES)
        self.assertEqual(errors, 1)

    def test_garbled_log(self):
        with self.assertRaises(wave.WaveError):
            bench.model_read((CASES / "model_testbench_garbled.log").read_text(), CYCLES)

    def test_cut_short(self):
        text = (CASES / "model_testbench.log").read_text()
        with self.assertRaises(wave.WaveError):
            bench.model_read(text.split("edge 105")[0], CYCLES)

    def test_empty_log(self):
        with self.assertRaises(wave.WaveError):
            bench.model_read("", CYCLES)


class Opening(unittest.TestCase):
    def test_known_time(self):
        waves, cycles = read_run({0: 2.0e-9, 1: 2.0e-9, 2: 2.0e-9})
        rises = bench.access.clock_edges(waves, SUPPLY, cycles)
        self.assertAlmostEqual(bench.open_time(waves, SUPPLY, rises, cycles), 2.0e-9, delta=2e-12)

    def test_longest_in_both_orders(self):
        for slow in (0, 2):
            openings = {0: 2.0e-9, 1: 2.0e-9, 2: 2.0e-9, slow: 2.7e-9}
            waves, cycles = read_run(openings)
            rises = bench.access.clock_edges(waves, SUPPLY, cycles)
            self.assertAlmostEqual(bench.open_time(waves, SUPPLY, rises, cycles), 2.7e-9, delta=2e-12)

    def test_wordline_that_never_opens(self):
        waves, cycles = read_run({0: 2.0e-9, 1: 2.0e-9, 2: 2.0e-9})
        waves["v(rwl10)"] = np.zeros_like(waves["time"])
        rises = bench.access.clock_edges(waves, SUPPLY, cycles)
        with self.assertRaises(wave.WaveError):
            bench.open_time(waves, SUPPLY, rises, cycles)


class Closing(unittest.TestCase):
    def test_known_time(self):
        waves, cycles = write_run({0: 1.0e-9, 1: 1.0e-9})
        rises = bench.access.clock_edges(waves, SUPPLY, cycles)
        self.assertAlmostEqual(bench.close_time(waves, SUPPLY, rises, cycles, "xcore.wwl"), 1.0e-9, delta=2e-12)

    def test_longest_in_both_orders(self):
        for slow in (0, 1):
            waves, cycles = write_run({0: 1.0e-9, 1: 1.0e-9, slow: 1.9e-9})
            rises = bench.access.clock_edges(waves, SUPPLY, cycles)
            self.assertAlmostEqual(bench.close_time(waves, SUPPLY, rises, cycles, "xcore.wwl"), 1.9e-9, delta=2e-12)

    def test_wordline_left_open(self):
        waves, cycles = write_run({0: 1.0e-9, 1: 30e-9})
        rises = bench.access.clock_edges(waves, SUPPLY, cycles)
        with self.assertRaises(wave.WaveError):
            bench.close_time(waves, SUPPLY, rises, cycles, "xcore.wwl")


class Retention(unittest.TestCase):
    def test_crossings(self):
        self.assertEqual(bench.zero_crossings(curve(0.85, 0.4)), 3)
        self.assertEqual(bench.zero_crossings(curve(0.85)), 1)

    def test_touching_zero_is_no_crossing(self):
        self.assertEqual(bench.zero_crossings([1.0, 0.0, 1.0, -1.0]), 1)

    def test_lowest_bistable_level(self):
        curves = [(level, curve(level, level / 2 if level >= 0.3 else None)) for level in (0.85, 0.5, 0.31, 0.3, 0.29, 0.2)]
        self.assertAlmostEqual(bench.retention_voltage(curves), 0.3, delta=1e-9)

    def test_first_loss_counts(self):
        # A level that is bistable again below the first loss does not lower the answer.
        curves = [(0.85, curve(0.85, 0.4)), (0.5, curve(0.5)), (0.4, curve(0.4, 0.2)), (0.3, curve(0.3))]
        self.assertAlmostEqual(bench.retention_voltage(curves), 0.85, delta=1e-9)

    def test_not_bistable_at_the_start(self):
        with self.assertRaises(wave.WaveError):
            bench.retention_voltage([(0.85, curve(0.85)), (0.84, curve(0.84))])

    def test_bistable_to_the_end(self):
        with self.assertRaises(wave.WaveError):
            bench.retention_voltage([(0.85, curve(0.85, 0.4)), (0.84, curve(0.84, 0.4))])

    def test_upward_sweep(self):
        with self.assertRaises(wave.WaveError):
            bench.retention_voltage([(0.84, curve(0.84, 0.4)), (0.85, curve(0.85))])

    def test_levels(self):
        levels = bench.retention_levels()
        self.assertEqual(levels[0], 0.85)
        self.assertEqual(levels[1], 0.5)
        self.assertAlmostEqual(levels[1] - levels[2], 0.005, delta=1e-9)
        self.assertLess(levels[-1], 0.1)
        self.assertEqual(levels, sorted(levels, reverse=True))

    def test_curve_file(self):
        # Three cells of a scratch run of the retention deck at fs_hot, VDDA 0.25 V, every eighth point.
        sweep, currents = bench.read_curves(CASES / "model_ncurves.txt", 3)
        self.assertEqual(currents.shape, (89, 3))
        self.assertAlmostEqual(sweep[0], -0.05, delta=1e-9)
        self.assertEqual([bench.zero_crossings(currents[:, cell]) for cell in range(3)], [1, 3, 3])

    def test_curve_file_with_other_count(self):
        with self.assertRaises(wave.WaveError):
            bench.read_curves(CASES / "model_ncurves.txt", 2)

    def test_missing_curve(self):
        with self.assertRaises(wave.WaveError):
            bench.read_curves(CASES / "model_no_such_curve.txt", 3)

    def test_garbled_curve(self):
        with self.assertRaises(wave.WaveError):
            bench.read_curves(CASES / "model_testbench.log", 3)

    def test_sweep_end(self):
        sweep = np.linspace(-0.05, 0.45, 101)
        bench.check_sweep_end(sweep, -sweep * (sweep - 0.12) * (sweep - 0.3))
        with self.assertRaises(wave.WaveError):
            bench.check_sweep_end(sweep, -sweep * (sweep - 0.12) * (sweep - 0.43))


class RetentionRule(unittest.TestCase):
    def test_factors(self):
        # 1 - 0.999 ** (1 / 256) = 3.9e-6 of cells; the chi-square 5% point of 39 degrees is 25.70.
        self.assertAlmostEqual(bench.cell_sigmas(), 4.470, delta=2e-3)
        self.assertAlmostEqual(bench.sigma_factor(40), (39 / 25.695) ** 0.5, delta=2e-3)

    def test_known_level(self):
        samples = [0.25 + 0.02 * sign for sign in (-1, 1) * 20]
        level, statistics = bench.retention_rule(samples)
        sigma = 0.02 * (40 / 39) ** 0.5
        self.assertAlmostEqual(statistics["mean"], 0.25, delta=1e-9)
        self.assertAlmostEqual(statistics["sigma"], sigma, delta=1e-9)
        self.assertAlmostEqual(level, 0.362, delta=1e-9)

    def test_spread_scales(self):
        narrow, _ = bench.retention_rule([0.25 + 0.01 * sign for sign in (-1, 1) * 20])
        wide, _ = bench.retention_rule([0.25 + 0.02 * sign for sign in (-1, 1) * 20])
        self.assertAlmostEqual(wide - 0.25, 2 * (narrow - 0.25), delta=2e-3)

    def test_worst_sample_in_both_orders(self):
        for outlier in (0, 39):
            samples = [0.25 + 0.001 * (index % 3) for index in range(40)]
            samples[outlier] = 0.40
            level, statistics = bench.retention_rule(samples)
            self.assertAlmostEqual(level, 0.40, delta=1e-9)
            self.assertAlmostEqual(statistics["highest"], 0.40, delta=1e-9)

    def test_rounds_up(self):
        level, _ = bench.retention_rule([0.2501 + 0.001 * (index % 2) for index in range(40)])
        self.assertAlmostEqual(level, 0.254, delta=1e-9)

    def test_no_spread_fails(self):
        with self.assertRaises(wave.WaveError):
            bench.retention_rule([0.25] * 40)

    def test_too_few_fails(self):
        with self.assertRaises(wave.WaveError):
            bench.retention_rule([0.25, 0.26, 0.27])

    def test_nan_fails(self):
        with self.assertRaises(wave.WaveError):
            bench.retention_rule([0.25 + 0.001 * index for index in range(39)] + [float("nan")])


class Header(unittest.TestCase):
    PLAIN = "\n".join([
        ".lib /kit/models/cornerMOSlv.lib mos_fs",
        ".lib /kit/models/cornerMOShv.lib mos_fs",
        ".lib /kit/models/cornerRES.lib res_typ",
        ".lib /kit/models/cornerDIO.lib dio_tt",
        ".option seed=1 method=gear klu",
        ".temp 85",
    ])

    def test_mismatch_sections_and_seed(self):
        lines = bench.mismatch_header(self.PLAIN, 7).splitlines()
        self.assertEqual(lines[0], ".lib /kit/models/cornerMOSlv.lib mos_fs_mismatch")
        self.assertEqual(lines[2], ".lib /kit/models/cornerRES.lib res_typ_mismatch")
        self.assertEqual(lines[3], ".lib /kit/models/cornerDIO.lib dio_tt")
        self.assertEqual(lines[4], ".option method=gear klu seed=7")

    def test_no_mos_models(self):
        with self.assertRaises(bench.BenchError):
            bench.mismatch_header(".lib /kit/models/cornerRES.lib res_typ\n.option seed=1", 1)

    def test_no_option_line(self):
        with self.assertRaises(bench.BenchError):
            bench.mismatch_header(".lib /kit/models/cornerMOSlv.lib mos_tt", 1)


class Figures(unittest.TestCase):
    def test_error_percent(self):
        self.assertAlmostEqual(bench.error_percent(0.46, 0.40), 15.0, delta=1e-9)
        self.assertAlmostEqual(bench.error_percent(0.34, 0.40), 15.0, delta=1e-9)
        self.assertAlmostEqual(bench.error_percent(0.80, 0.40), 100.0, delta=1e-9)

    def test_no_reference(self):
        with self.assertRaises(wave.WaveError):
            bench.error_percent(0.4, 0.0)

    def test_plan_words(self):
        words = bench.plan_words(CYCLES)
        self.assertEqual(words[0], 0x350000)
        self.assertEqual(words[1], 0x3AFFFF)
        self.assertEqual(words[2], 0x25FFFF)
        self.assertEqual(words[-1], 0x0AFFFF)

    def test_reference_alternates(self):
        reads = [(word, data) for kind, word, data in CYCLES if kind == "read"]
        self.assertGreaterEqual(len(reads), 4)
        for (word, data), (next_word, next_data) in zip(reads, reads[1:]):
            self.assertNotEqual(word, next_word)
            self.assertEqual(data ^ next_data, 0xFFFF)


def parameters(**changes):
    values = {}
    for point, level in bench.SUPPLIES.items():
        values.update({f"VDD_{point}": level, f"T_OPEN_{point}": 2.0, f"T_READ_{point}": 0.6, f"T_WRITE_{point}": 0.8,
                       f"T_CLOSE_{point}": 1.0})
    values["V_RETAIN"] = 0.4
    values.update(changes)
    return values


class ParameterFile(unittest.TestCase):
    def test_format(self):
        text = bench.parameter_text("tt", parameters(T_READ_LOW=0.9), ["from a test"], ["rule of the level"])
        lines = text.splitlines()
        self.assertTrue(lines[0].startswith("// Generated by benches/model_bench.py"))
        self.assertEqual(lines[1], "// from a test")
        self.assertEqual(lines[2], '.CORNER("tt"),')
        self.assertIn(".T_READ_LOW(0.9000),", lines)
        self.assertEqual(lines[-2:], ["// rule of the level", ".V_RETAIN(0.400)"])
        self.assertEqual(len(lines), 2 + 1 + 15 + 2)

    def test_committed_level(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "koktail_tt.svh"
            path.write_text(bench.parameter_text("tt", parameters(V_RETAIN=0.352), ["from a test"], ["rule"]))
            self.assertAlmostEqual(bench.committed_level(path), 0.352, delta=1e-9)
            path.write_text(path.read_text().replace(".V_RETAIN", ".V_KEEP"))
            with self.assertRaises(bench.BenchError):
                bench.committed_level(path)
            with self.assertRaises(bench.BenchError):
                bench.committed_level(Path(folder) / "koktail_absent.svh")

    def test_stale_level(self):
        self.assertIsNone(bench.stale_level("tt", 0.240, 0.240))
        for committed in (0.160, 0.300, None):
            with self.subTest(committed=committed):
                self.assertIn("0.240 V at tt", bench.stale_level("tt", 0.240, committed))

    def test_committed_files_hold_a_level(self):
        for corner in ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"):
            self.assertGreater(bench.committed_level(bench.PARAMETERS / f"koktail_{corner}.svh"), 0.05)

    def test_missing_parameter(self):
        values = parameters()
        del values["T_CLOSE_HIGH"]
        with self.assertRaises(bench.BenchError):
            bench.parameter_text("tt", values, [])


class Testbench(unittest.TestCase):
    """The Icarus testbench around the model, with made-up parameters."""

    def run_model(self, supply, **changes):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            parameter_file = folder / "koktail_test.svh"
            parameter_file.write_text(bench.parameter_text("test", parameters(**changes), ["made up for a test"]))
            return bench.model_read(bench.run_testbench(folder, parameter_file, CYCLES, supply), CYCLES)

    def test_read_time_at_each_point(self):
        for supply, expected in ((1.08, 0.9), (1.2, 0.6), (1.32, 0.5)):
            longest, errors = self.run_model(supply, T_READ_LOW=0.9, T_READ_HIGH=0.5)
            self.assertAlmostEqual(longest, expected, delta=1e-3)
            self.assertEqual(errors, 0)

    def test_zero_parameter_fails(self):
        with self.assertRaises(bench.BenchError):
            self.run_model(1.2, T_READ_NOMINAL=0.0)


class Netlist(unittest.TestCase):
    def test_flat_and_hierarchical(self):
        self.assertTrue(bench.array_is_flat(".subckt kt_array WBL0 VSS\nX0 xr0_xc0_q WWL0 WBL0 VSS sg13_lv_nmos\n.ends kt_array\n"))
        self.assertFalse(bench.array_is_flat(".subckt kt_array WBL0 VSS\nxr0 WBL0 VSS kt_row\n.ends kt_array\n"))
        self.assertEqual(bench.cell_node("xarray", 5, 3, "q", True), "xarray.xr5_xc3_q")
        self.assertEqual(bench.cell_node("xarray", 5, 3, "q", False), "xarray.xr5.xc3.q")

    def test_no_array(self):
        with self.assertRaises(bench.BenchError):
            bench.array_is_flat(".subckt kt_row WBL0 VSS\n.ends\n")

    def test_periphery_extracted_or_schematic(self):
        extracted = ".subckt koktail_periphery VDD VSS\nX0 accr xphase_clki VSS VSS sg13_lv_nmos\n.ends koktail_periphery\n"
        schematic = ".subckt koktail_periphery VDD VSS\nxphase CLK CE WE WLREP ACCR ACCW ASSIST PCHB LAT WEN VDD VSS kt_phase\n.ends\n"
        self.assertTrue(bench.periphery_is_extracted(extracted))
        self.assertFalse(bench.periphery_is_extracted(schematic))
        with self.assertRaises(bench.BenchError):
            bench.periphery_is_extracted(".subckt kt_array WBL0 VSS\n.ends\n")


class Command(unittest.TestCase):
    def test_missing_environment_fails(self):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(HERE.parent / "benches" / "model_bench.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)
        self.assertIn("SIGNOFF_DIR", done.stderr)

    def test_failed_simulation(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                bench.simulate(Path(folder), "broken", ["broken deck", "x1 a b no_such_cell", ".tran 1n 10n", ".end"])


if __name__ == "__main__":
    unittest.main()
