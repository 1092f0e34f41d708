import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
BENCHES = HERE.parent / "benches"
sys.path[:0] = [str(BENCHES), str(HERE)]

import gen_read_mc as plan  # noqa: E402
import kt_access as access  # noqa: E402
import kt_drive as drive  # noqa: E402
import kt_wave as wave  # noqa: E402
import read_mc_post as post  # noqa: E402
import synthetic  # noqa: E402
import test_netlists as netlists  # noqa: E402

SUPPLY = synthetic.SUPPLY
OPENING = 1.5e-9
DISCHARGE = 1e-9  # RL falls linearly from the supply to 0 over this time in a read of a 1
SWING = 0.1  # SO switches this far below the trip on a falling RL and this far above it on a rising one


def column_run(cycles, columns, prefix="xcore.", read_delay=0.4e-9, late_reads=(), flipped=(), dips=(), trips=None):
    """Reads of cycles through the given columns: RL falls from the supply to 0 in a read of a 1 and is
    precharged back from the falling edge, and dips by 20 mV in a read of a 0. DOUT follows RWL at 50% by
    read_delay. late_reads holds (cycle, extra delay), flipped (cycle, bit) read wrong, dips (cycle, bit, depth)
    and trips {bit: trip}, 0.6 V unless given."""
    trips = {bit: 0.6 for bit in columns} | dict(trips or {})
    late, dip_depth = dict(late_reads), {(cycle, bit): depth for cycle, bit, depth in dips}
    signals = synthetic.Signals()
    signals.level("clk", 0.0)
    for word in {word for _, word, _ in cycles}:
        signals.level(f"{prefix}rwl{word}", 0.0)
    for bit in columns:
        signals.level(f"dout{bit}", 0.0)
        signals.level(f"{prefix}rl{bit}", SUPPLY)
        signals.level(f"{prefix}so{bit}", 0.0)
    dout = 0
    for index, (kind, word, data) in enumerate(cycles):
        rise = drive.edge(index)
        fall = rise + drive.HIGH
        signals.move("clk", rise - 50e-12, SUPPLY)
        signals.move("clk", fall - 50e-12, 0.0)
        if kind != "read":
            continue
        opened = rise + OPENING
        signals.move(f"{prefix}rwl{word}", opened - 50e-12, SUPPLY)
        signals.move(f"{prefix}rwl{word}", fall, 0.0)
        value = data
        for cycle, bit in flipped:
            if cycle == index:
                value ^= 1 << bit
        for bit in columns:
            line, out = f"{prefix}rl{bit}", f"{prefix}so{bit}"
            if data >> bit & 1:
                low, high = trips[bit] - SWING, trips[bit] + SWING
                signals.move(line, opened, 0.0, DISCHARGE)
                signals.move(out, opened + (1 - low / SUPPLY) * DISCHARGE - 50e-12, SUPPLY)
                signals.move(line, fall, SUPPLY, DISCHARGE)
                signals.move(out, fall + high / SUPPLY * DISCHARGE - 50e-12, 0.0)
            else:
                signals.move(line, opened, SUPPLY - dip_depth.get((index, bit), 0.02))
                signals.move(line, fall, SUPPLY)
            if (value ^ dout) >> bit & 1:
                signals.move(f"dout{bit}", opened + read_delay + late.get(index, 0.0) - 50e-12, SUPPLY * (value >> bit & 1))
        dout = value
    return signals.waves()


def read_run(**changes):
    return column_run(plan.cycles(), plan.COLUMNS, **changes)


def measure(waves):
    cycles = plan.cycles()
    rises = access.clock_edges(waves, SUPPLY, cycles)
    return (access.read_access(waves, SUPPLY, rises, cycles, plan.COLUMNS, "xcore.rwl"),
            access.read_errors(waves, SUPPLY, rises, cycles, plan.COLUMNS),
            post.read_line_margin(waves, SUPPLY, rises, cycles))


class ReadTime(unittest.TestCase):
    def test_known_delay(self):
        self.assertAlmostEqual(measure(read_run())[0], 0.4e-9, delta=2e-12)

    def test_not_halved(self):
        self.assertAlmostEqual(measure(read_run(read_delay=0.8e-9))[0], 0.8e-9, delta=2e-12)

    def test_worst_in_both_orders(self):
        for cycle in (1, 2):
            self.assertAlmostEqual(measure(read_run(late_reads=[(cycle, 0.5e-9)]))[0], 0.9e-9, delta=2e-12)

    def test_only_the_slice_columns(self):
        # The slice has no DOUT2, which the whole-core default would ask for.
        waves = read_run()
        with self.assertRaises(wave.WaveError):
            access.read_errors(waves, SUPPLY, access.clock_edges(waves, SUPPLY, plan.cycles()), plan.cycles())


class Errors(unittest.TestCase):
    def test_clean_run(self):
        self.assertEqual(measure(read_run())[1], 0)

    def test_wrong_bits_counted(self):
        self.assertEqual(measure(read_run(flipped=[(1, 0), (2, 1)]))[1], 2)


class Margin(unittest.TestCase):
    def test_known_margin(self):
        # The lowest RL in a read of a 0 is 20 mV under the supply, and the trip is the mean of both crossings.
        self.assertAlmostEqual(measure(read_run())[2], SUPPLY - 0.02 - 0.6, delta=1e-3)

    def test_trip_of_each_column(self):
        waves = read_run(trips={1: 0.8})
        self.assertAlmostEqual(post.sense_trip(waves, SUPPLY, 0), 0.6, delta=1e-3)
        self.assertAlmostEqual(post.sense_trip(waves, SUPPLY, 1), 0.8, delta=1e-3)
        self.assertAlmostEqual(measure(waves)[2], SUPPLY - 0.02 - 0.8, delta=1e-3)

    def test_worst_in_both_orders(self):
        # Column 1 reads its 0 in cycle 1, column 0 reads its 0s in cycles 0 and 2.
        for cycle, bit in ((1, 1), (2, 0)):
            self.assertAlmostEqual(measure(read_run(dips=[(cycle, bit, 0.3)]))[2], SUPPLY - 0.3 - 0.6, delta=1e-3)

    def test_failed_read_is_negative(self):
        self.assertLess(measure(read_run(dips=[(1, 1, 0.8)]))[2], 0)

    def test_missing_sense_output(self):
        waves = read_run()
        del waves["v(xcore.so1)"]
        with self.assertRaises(wave.WaveError):
            measure(waves)

    def test_sense_that_never_switches(self):
        waves = read_run()
        waves["v(xcore.so0)"] = waves["v(xcore.so0)"] * 0
        with self.assertRaises(wave.WaveError):
            measure(waves)


GARBLED = b"Title: cut short\nNo. Variables: 3\nNo. Points: 100\nBinary:\n\x00\x01"


def post_runs(script, raw):
    """The post script run on no raw file, then on a garbled one."""
    runs = []
    for content in (None, GARBLED):
        with tempfile.TemporaryDirectory() as folder:
            if content is not None:
                (Path(folder) / raw).write_bytes(content)
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_VDD="1.2")
            runs.append(subprocess.run([sys.executable, str(BENCHES / script)], env=environment, capture_output=True, text=True))
    return runs


class PostScript(unittest.TestCase):
    def test_missing_or_garbled_raw_file(self):
        for done in post_runs("read_mc_post.py", "read_mc.raw"):
            self.assertNotEqual(done.returncode, 0)
            self.assertNotIn(" = ", done.stdout)
            self.assertIn("read_mc.raw", done.stderr)


class Generated(unittest.TestCase):
    """The deck and the slice netlist are what their scripts write now."""

    def test_deck(self):
        self.assertEqual((BENCHES / "read_mc.sp").read_text(), "\n".join(plan.deck()) + "\n")

    def test_slice(self):
        sys.path.insert(0, str(HERE.parent / "netlist"))
        import gen_column as column

        path = HERE.parent / "netlist" / "koktail_columns.spice"
        self.assertEqual(path.read_text(), "\n".join(column.netlist()) + "\n")
        cells = netlists.subcircuits(path)
        own = set(netlists.LEAVES) | netlists.BUILT | set(cells) | set(netlists.subcircuits(HERE.parent / "netlist" / "kt_vwl_well.spice"))
        for name, (_, elements) in cells.items():
            for words in elements:
                used = netlists.model(words)
                self.assertIn(used, own | netlists.KIT_DEVICES | {netlists.WIRE}, f"{name} uses {used}")
                if used in own:
                    self.assertFalse(any(word.lower().startswith("m=") for word in words), f"{name}: {words[0]} has m=")


if __name__ == "__main__":
    unittest.main()
