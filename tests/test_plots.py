import shutil
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path[:0] = [str(HERE.parent / "benches"), str(HERE.parent / "doc")]

import kt_wave as wave  # noqa: E402
import plots  # noqa: E402


def write_raw(path, signals, points=None):
    """A binary ngspice raw file of a transient, from {name: array} with 'time' first."""
    names = list(signals)
    table = np.column_stack([signals[name] for name in names]).astype("<f8")
    count = len(table) if points is None else points
    header = ["Title: plots test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def ramp(time, changes, start=0.0, edge=0.1e-9):
    """Levels that move to each (when, level) over one edge."""
    times, levels = [0.0], [start]
    for when, level in changes:
        times += [when, when + edge]
        levels += [levels[-1], level]
    return np.interp(time, times, levels)


def pattern_waves():
    """Four cycles with rising CLK edges at 5, 25, 45, 65 ns: a read of row 0, a write of 0, a write of 1, a read."""
    time = np.arange(0, 90e-9, 0.05e-9)
    rises = [5e-9, 25e-9, 45e-9, 65e-9, 85e-9]
    clk = ramp(time, [change for rise in rises for change in ((rise, 1.2), (rise + 10e-9, 0.0))])
    open_at = [rise + 1.5e-9 for rise in rises]
    return {
        "time": time,
        "v(clk)": clk,
        "v(wwl0)": ramp(time, [(open_at[1], 1.4), (35.5e-9, 0), (open_at[2], 1.4), (55.5e-9, 0)]),
        "v(wbl0)": ramp(time, [(26e-9, 0.0), (36e-9, 1.2)], start=1.2),
        "v(tail0)": ramp(time, [(27e-9, 0), (35e-9, 1.2), (47e-9, 0), (55e-9, 1.2)], start=1.2),
        "v(xarray.xr0.vt)": ramp(time, [(47e-9, 0.5), (55e-9, 0)]),
        "v(xarray.xr0.xc0.q)": ramp(time, [(48e-9, 1.2)]),
        "v(rwl0)": ramp(time, [(open_at[0], 1.2), (15.5e-9, 0), (open_at[3], 1.2), (75.5e-9, 0)]),
        "v(rl0)": ramp(time, [(67e-9, 0.2), (75e-9, 1.2)], start=1.2),
        "v(dout0)": ramp(time, [(68e-9, 1.2)]),
    }


class HoldRecord(unittest.TestCase):
    def test_known_answer(self):
        table = plots.hold_table(CASES / "plots_hold.txt")
        self.assertEqual(list(table), ["tt", "ff_hot"])
        self.assertEqual([row[0] for row in table["tt"]], [-40.0, 0.0, 27.0, 55.0, 85.0])
        self.assertEqual(table["tt"][2], (27.0, 17.5, 21.0, 38.5))
        self.assertEqual(table["ff_hot"][4], (85.0, 1505.0, 1334.0, 2799.0))

    def test_vdd_is_the_larger_data_value_in_both_orders(self):
        table = plots.hold_table(CASES / "plots_hold.txt")
        self.assertEqual(table["tt"][2][2], 21.0)  # all-0 core higher
        self.assertEqual(table["ff_hot"][2][2], 184.0)  # all-1 core higher
        self.assertEqual(table["ff_hot"][0][2], 31.0)

    def test_netlist_and_cpu_time(self):
        self.assertEqual(plots.netlist_of(CASES / "plots_hold.txt"), "extracted array")
        self.assertEqual(plots.netlist_of(CASES / "plots_retention.txt"), "schematic")
        self.assertAlmostEqual(plots.cpu_time(CASES / "plots_hold.txt"), 694.6)

    def test_netlist_with_the_periphery(self):
        with tempfile.TemporaryDirectory() as folder:
            record = Path(folder) / "record.txt"
            record.write_text("# netlist: 4 of 4 runs with the extracted kt_array\n"
                              "# netlist: 4 of 4 runs with the extracted koktail_periphery\n")
            self.assertEqual(plots.netlist_of(record), "extracted array and periphery")
            record.write_text("# netlist: 4 of 4 runs with the extracted kt_array\n"
                              "# netlist: 0 of 4 runs with the extracted koktail_periphery\n")
            self.assertEqual(plots.netlist_of(record), "extracted array")
            record.write_text("# netlist: 4 of 4 runs with the extracted kt_array\n"
                              "# netlist: 2 of 4 runs with the extracted koktail_periphery\n")
            with self.assertRaisesRegex(plots.RecordError, "mixed"):
                plots.netlist_of(record)
            record.write_text("# netlist: 4 of 4 runs with the extracted koktail_periphery\n")
            with self.assertRaises(plots.RecordError):
                plots.netlist_of(record)

    def test_pattern_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            raw, cells = Path(folder) / "pattern.raw", Path(folder) / "cells.spice"
            for text, expected in (("* kt_array, extracted by Magic\n* koktail_periphery, extracted by Magic\n",
                                    "extracted array and periphery"),
                                   ("* kt_array, extracted by Magic\n", "extracted array"),
                                   ("* koktail_periphery, extracted by Magic\n", "extracted periphery"),
                                   (".subckt kt_array\n", "schematic")):
                cells.write_text(text)
                self.assertEqual(plots.pattern_netlist(raw), expected)
            cells.unlink()
            with self.assertRaises(plots.RecordError):
                plots.pattern_netlist(raw)

    def test_garbled_value_fails(self):
        with self.assertRaisesRegex(plots.RecordError, "not a number"):
            plots.hold_table(CASES / "plots_hold_garbled.txt")

    def test_missing_record_fails(self):
        with self.assertRaisesRegex(plots.RecordError, "no such record"):
            plots.hold_table(CASES / "plots_nothing.txt")


class EditedRecord(unittest.TestCase):
    """Cases made from the good records, one line changed."""

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edited(self, case, old, new):
        text = (CASES / case).read_text()
        self.assertIn(old, text)
        path = self.folder / case
        path.write_text(text.replace(old, new))
        return path

    def test_missing_point_fails(self):
        path = self.edited("plots_hold.txt", "hold_current ff_hot temp=55.0:", "hold_current ff_hot temp=56.0:")
        with self.assertRaisesRegex(plots.RecordError, "0 runs at ff_hot temp=55"):
            plots.hold_table(path)

    def test_missing_figure_fails(self):
        path = self.edited("plots_hold.txt", "i_vdd_ones_na=19,", "")
        with self.assertRaisesRegex(plots.RecordError, "no figure i_vdd_ones_na"):
            plots.hold_table(path)

    def test_cut_line_fails(self):
        path = self.edited("plots_hold.txt", "i_standby_ones_na=5, i_array_na=9, i_standby_na=14", "i_standby_ones_na=5, i_arr")
        with self.assertRaisesRegex(plots.RecordError, "garbled figure"):
            plots.hold_table(path)

    def test_record_without_its_first_line_fails(self):
        path = self.edited("plots_hold.txt", "# Written by make hold-temperature", "# hold-temperature")
        with self.assertRaisesRegex(plots.RecordError, "first line"):
            plots.hold_table(path)

    def test_mixed_or_missing_netlist_fails(self):
        with self.assertRaisesRegex(plots.RecordError, "mixed"):
            plots.netlist_of(self.edited("plots_hold.txt", "10 of 10 runs", "4 of 10 runs"))
        with self.assertRaisesRegex(plots.RecordError, "no single netlist line"):
            plots.netlist_of(self.edited("plots_hold.txt", "# netlist:", "# net:"))

    def test_wrong_read_level_fails(self):
        path = self.edited("plots_retention.txt", "fs_hot vread=1.08 vret=0.4:", "fs_hot vread=1.2 vret=0.4:")
        with self.assertRaisesRegex(plots.RecordError, "vread=1.2"):
            plots.retention_table(path)

    def test_fractional_error_count_fails(self):
        path = self.edited("plots_retention.txt", "vret=0.2: errors=9,", "vret=0.2: errors=4.5,")
        with self.assertRaisesRegex(plots.RecordError, "no count of bits"):
            plots.retention_table(path)


class RetentionRecord(unittest.TestCase):
    def test_known_answer(self):
        table = plots.retention_table(CASES / "plots_retention.txt")
        self.assertEqual([level for level, _ in table["ff_hot"]], list(plots.RETENTION_LEVELS))
        self.assertEqual(dict(table["ff_hot"])[0.2], 9)
        self.assertEqual(dict(table["fs_hot"])[0.1], 16)
        self.assertEqual(plots.first_failure(table["ff_hot"]), 0.3)
        self.assertEqual(plots.first_failure(table["fs_hot"]), 0.25)

    def test_record_of_the_long_hold_bench(self):
        text = (CASES / "plots_retention.txt").read_text()
        self.assertIn("\nretention ", text)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "plots_retention.txt"
            path.write_text(text.replace("\nretention ", "\nretention_hold "))
            table = plots.retention_table(path)
            self.assertEqual(dict(table["ff_hot"])[0.2], 9)
            path.write_text(text.replace("\nretention ff_hot", "\nretention_hold ff_hot"))
            with self.assertRaises(plots.RecordError):
                plots.retention_table(path)

    def test_first_failure_in_both_orders(self):
        rows = [(0.4, 0), (0.3, 2), (0.2, 7)]
        self.assertEqual(plots.first_failure(rows), 0.3)
        self.assertEqual(plots.first_failure(rows[::-1]), 0.3)
        self.assertIsNone(plots.first_failure([(0.4, 0), (0.3, 0)]))

    def test_missing_corner_fails(self):
        folder = Path(tempfile.mkdtemp())
        try:
            lines = (CASES / "plots_retention.txt").read_text().splitlines()
            path = folder / "cut.txt"
            path.write_text("\n".join(line for line in lines if not line.startswith("retention fs_hot")) + "\n")
            with self.assertRaisesRegex(plots.RecordError, "0 runs at fs_hot"):
                plots.retention_table(path)
        finally:
            shutil.rmtree(folder)


class PatternRaw(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_windows_of_the_write_of_a_1_and_the_next_read(self):
        path = self.folder / "pattern.raw"
        write_raw(path, pattern_waves())
        time, found, missing = plots.pattern_signals(path)
        self.assertEqual(missing, [])
        (write_start, write_stop), (read_start, read_stop) = plots.cycle_windows(time, found)
        self.assertAlmostEqual(write_start, 44.05e-9, delta=2e-12)
        self.assertAlmostEqual(write_stop, 64.05e-9, delta=2e-12)
        self.assertAlmostEqual(read_start, 64.05e-9, delta=2e-12)

    def test_extracted_names_are_found(self):
        waves = pattern_waves()
        waves["v(xarray.xr0_vt)"] = waves.pop("v(xarray.xr0.vt)")
        path = self.folder / "pattern.raw"
        write_raw(path, waves)
        _, found, missing = plots.pattern_signals(path)
        self.assertEqual(missing, [])
        self.assertAlmostEqual(found["VT0"].max(), 0.5)

    def test_missing_signals_fail_by_name(self):
        waves = pattern_waves()
        del waves["v(xarray.xr0.vt)"], waves["v(rl0)"]
        path = self.folder / "pattern.raw"
        write_raw(path, waves)
        out = self.folder / "waves.png"
        with self.assertRaisesRegex(plots.RecordError, r"VT0 \(tried xarray.xr0.vt, xarray.xr0_vt\); RL0"):
            plots.draw_waveforms(path, out)
        self.assertFalse(out.exists())

    def test_no_write_of_a_1_fails(self):
        waves = pattern_waves()
        waves["v(wbl0)"] = np.zeros_like(waves["time"])
        path = self.folder / "pattern.raw"
        write_raw(path, waves)
        time, found, _ = plots.pattern_signals(path)
        with self.assertRaisesRegex(plots.RecordError, "no write of a 1"):
            plots.cycle_windows(time, found)

    def test_cut_raw_file_fails(self):
        path = self.folder / "pattern.raw"
        waves = pattern_waves()
        write_raw(path, waves, points=len(waves["time"]) + 10)
        with self.assertRaises(wave.WaveError):
            plots.pattern_signals(path)

    def test_missing_raw_file_fails(self):
        with self.assertRaises(wave.WaveError):
            plots.pattern_signals(self.folder / "none.raw")


if __name__ == "__main__":
    unittest.main()
