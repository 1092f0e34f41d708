import contextlib
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(ROOT / "benches"), str(HERE)]

import gen_pattern  # noqa: E402
import kt_access as access  # noqa: E402
import kt_drive as drive  # noqa: E402
import kt_wave as wave  # noqa: E402
import pattern_plan as plan  # noqa: E402
import pattern_post as post  # noqa: E402
import synthetic  # noqa: E402

DECK = ROOT / "benches/pattern.sp"
SUPPLY = synthetic.SUPPLY


def elements(lines):
    """{element name: its words}, continuation lines joined."""
    found, name = {}, None
    for line in lines:
        if line.startswith("+") and name:
            found[name] += line[1:].split()
        elif line.strip() and not line.startswith(("*", ".")):
            name = line.split()[0]
            found[name] = line.split()[1:]
        else:
            name = None
    return found


def models(lines):
    """{model name: (type, {parameter: value})} of the .model lines."""
    found = {}
    for line in lines:
        if line.startswith(".model"):
            words = line.split()
            found[words[1]] = (words[2], dict(word.split("=", 1) for word in words[3:]))
    return found


def brackets(words):
    """The bracketed port vectors of an XSPICE element and its model name."""
    text = " ".join(words)
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", text)], text.split()[-1]


def seconds(value):
    scale = {"n": 1e-9, "p": 1e-12}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def stimulus(part):
    """[(time, {control: level})] of a committed stimulus file, after checking its column line."""
    lines = (ROOT / "benches" / gen_pattern.stimulus_name(part)).read_text().splitlines()
    order = gen_pattern.INPUT_VECTORS["controls"]
    assert lines[0].split()[1:] == order, lines[0]
    rows = []
    for line in lines[1:]:
        words = line.split()
        rows.append((float(words[0]), {bit: int(word[0]) for bit, word in zip(order, words[1:], strict=True)}))
    return rows


def changes(rows, control):
    """The times at which one control changes, and its levels after each."""
    found, last = [], rows[0][1][control]
    for time, levels in rows[1:]:
        if levels[control] != last:
            found.append((time, levels[control]))
            last = levels[control]
    return found


LINES = gen_pattern.deck()
ELEMENTS = elements(LINES)
MODELS = models(LINES)
MIDDLE = drive.EDGE / 2


class Plan(unittest.TestCase):
    def test_leading_reset_cycle(self):
        for part, inverse in ((1, False), (2, True)):
            cycles = plan.cycles(part)
            self.assertEqual(plan.RESET_CYCLES, 1)
            self.assertEqual(cycles[0][0], "idle")
            self.assertEqual(cycles[1], ("write", 0, drive.checkerboard(0, inverse)))
            self.assertEqual(cycles[1 + drive.WORDS], ("read", 0, drive.checkerboard(0, inverse)))
            self.assertEqual(len(cycles), 1 + 2 * drive.WORDS + 1)
            self.assertEqual([kind for kind, _, _ in cycles].count("write"), drive.WORDS)

    def test_parts_complement_each_other(self):
        self.assertEqual(plan.written(1, 0), 0x5555)
        self.assertEqual(plan.written(2, 0), 0xAAAA)
        for word in range(drive.WORDS):
            self.assertEqual(plan.written(1, word) ^ plan.written(2, word), 0xFFFF)
            self.assertEqual(plan.start_states(2)[word], plan.written(1, word))

    def test_every_write_flips_every_cell(self):
        for part in plan.PARTS:
            for kind, word, data in plan.cycles(part):
                if kind == "write":
                    self.assertEqual(plan.start_states(part)[word] ^ data, 0xFFFF)

    def test_every_read_moves_every_dout(self):
        for part in plan.PARTS:
            held = plan.start_dout(part)
            for kind, _, data in plan.cycles(part):
                if kind == "read":
                    self.assertEqual(held ^ data, 0xFFFF)
                    held = data

    def test_unknown_part(self):
        for part in (0, 3, "1"):
            with self.assertRaises(ValueError):
                plan.cycles(part)


class Stimulus(unittest.TestCase):
    def test_committed_files_are_current(self):
        for part in plan.PARTS:
            path = ROOT / "benches" / gen_pattern.stimulus_name(part)
            self.assertEqual(path.read_text(), "\n".join(gen_pattern.stimulus(part)) + "\n")

    def test_times_rise_strictly(self):
        # d_source reads nothing from a file whose times repeat, and runs on at its first levels
        for part in plan.PARTS:
            times = [time for time, _ in stimulus(part)]
            self.assertEqual(times[0], 0.0)
            self.assertTrue(all(later > earlier for earlier, later in zip(times, times[1:])), part)

    def test_clock_at_the_middle_of_the_source_edges(self):
        rows = stimulus(1)
        wanted = []
        for index in range(len(plan.cycles(1))):
            wanted += [(drive.edge(index) + MIDDLE, 1), (drive.edge(index) + drive.HIGH + MIDDLE, 0)]
        found = changes(rows, "clk")
        self.assertEqual(len(found), len(wanted))
        for (time, level), (expected, wanted_level) in zip(found, wanted):
            self.assertAlmostEqual(time, expected, delta=1e-15)
            self.assertEqual(level, wanted_level)

    def test_user_inputs_move_at_falling_edges(self):
        rows = stimulus(1)
        for control in ["rst_n", "ce", "we", *gen_pattern.ADDRESS, *gen_pattern.DATA]:
            found = changes(rows, control)
            self.assertTrue(found, control)
            for time, _ in found:
                phase = (time - drive.FIRST_EDGE - MIDDLE) % drive.PERIOD
                self.assertAlmostEqual(phase, drive.HIGH, delta=1e-13, msg=control)

    def test_reset_released_between_first_edges(self):
        found = changes(stimulus(1), "rst_n")
        self.assertEqual(len(found), 1)
        self.assertEqual(found[0][1], 1)
        self.assertGreater(found[0][0], drive.edge(0) + MIDDLE)
        self.assertLess(found[0][0], drive.edge(1))

    def test_user_commands_one_cycle_ahead(self):
        # CE rises before the edge that registers the first write and falls before the last idle cycle's edge
        found = changes(stimulus(1), "ce")
        self.assertEqual([level for _, level in found], [1, 0])
        self.assertAlmostEqual(found[0][0], drive.edge(1) + MIDDLE - (drive.PERIOD - drive.HIGH), delta=1e-13)
        self.assertAlmostEqual(found[1][0], drive.edge(len(plan.cycles(1)) - 1) + MIDDLE - (drive.PERIOD - drive.HIGH), delta=1e-13)

    def test_part_two_writes_the_complement(self):
        first, second = stimulus(1), stimulus(2)
        self.assertEqual([time for time, _ in first], [time for time, _ in second][:len(first)])
        writes = [drive.edge(index) for index, cycle in enumerate(plan.cycles(1)) if cycle[0] == "write"]

        def data(rows, when):
            levels = [levels for time, levels in rows if time <= when][-1]
            return sum(levels[f"din{bit}"] << bit for bit in range(drive.BITS))

        for edge in writes:
            self.assertEqual(data(first, edge) ^ data(second, edge), 0xFFFF)
        self.assertEqual(data(first, writes[0]), 0x5555)

    def test_test_and_resume_stay_low(self):
        for part in plan.PARTS:
            for _, levels in stimulus(part):
                self.assertEqual((levels["test"], levels["resume"]), (0, 0))


class Deck(unittest.TestCase):
    def test_committed_deck_is_current(self):
        self.assertEqual(DECK.read_text(), "\n".join(LINES) + "\n")

    def test_generated_note(self):
        self.assertIn("Generated by benches/gen_pattern.py", LINES[1])

    def test_stimulus_chosen_by_part(self):
        text = "\n".join(LINES)
        block = re.search(r"^\.if \(part == 1\)\n(.*)\n\.elseif \(part == 2\)\n(.*)\n\.endif$", text, re.M)
        self.assertIsNotNone(block)
        for part, line in zip(plan.PARTS, block.groups()):
            self.assertEqual(line, f'.model user_commands d_source input_file="$ROOT/benches/{gen_pattern.stimulus_name(part)}"')
        self.assertNotIn(".else\n", text)
        groups, model = brackets(ELEMENTS["auser"])
        self.assertEqual(model, "user_commands")
        self.assertEqual(groups, [[f"d_{bit}" for bit in gen_pattern.INPUT_VECTORS["controls"]]])

    def test_start_follows_part(self):
        ics = [line for line in LINES if line.startswith(".ic")]
        self.assertEqual(len(ics), drive.WORDS * drive.BITS + 2 * drive.BITS)
        # word 0 is written 0x5555 in part 1, so its bit 0 starts low there and high in part 2
        self.assertIn(".ic v(xarray.xr0.xc0.q)={part == 1 ? 0 : vdd}", ics)
        self.assertIn(".ic v(xarray.xr0.xc1.q)={part == 1 ? vdd : 0}", ics)
        self.assertIn(".ic v(xarray.xr1.xc0.q)={part == 1 ? vdd : 0}", ics)
        # DOUT starts at 0xAAAA in part 1, and its latch's inner node opposite
        self.assertIn(".ic v(dout0)={part == 1 ? 0 : vdd}", ics)
        self.assertIn(".ic v(xcore.xsense0.doutb)={part == 1 ? vdd : 0}", ics)
        self.assertIn(".ic v(dout1)={part == 1 ? vdd : 0}", ics)

    def test_truncation_error_control_of_the_core(self):
        # Without xtrtol, ngspice runs the whole circuit at trtol=1 because of the XSPICE elements
        control = LINES[LINES.index(".control"):]
        self.assertLess(control.index("set xtrtol=7"), control.index("run"))
        self.assertIn("rusage all", control)

    def test_delays_set_explicitly(self):
        kind, cosim = MODELS["kt_ctrl_cosim"]
        self.assertEqual(kind, "d_cosim")
        self.assertTrue(cosim["simulation"].startswith('"$ROOT/build/cosim/'))
        kind, sense = MODELS["to_logic"]
        self.assertEqual(kind, "adc_bridge")
        self.assertEqual(sense["in_low"], "{vdd/2}")
        self.assertEqual(sense["in_high"], "{vdd/2}")
        kind, pins = MODELS["to_pins"]
        self.assertEqual(kind, "dac_bridge")
        delays = [seconds(cosim["delay"]), seconds(sense["rise_delay"]), seconds(sense["fall_delay"]),
                  seconds(pins["t_rise"]), seconds(pins["t_fall"])]
        # None left at the 1 ns default, and none so short that it could stand for zero
        for delay in delays:
            self.assertNotAlmostEqual(delay, 1e-9, delta=1e-12)
            self.assertGreaterEqual(delay, 1e-12)
        self.assertEqual(sense["rise_delay"], sense["fall_delay"])
        self.assertEqual(pins["t_rise"], pins["t_fall"])
        self.assertAlmostEqual(seconds(cosim["delay"]), gen_pattern.COSIM_DELAY, delta=1e-15)

    def test_bridges_wired(self):
        for name, model, inputs, outputs in (
                ("asense_dout", "to_logic", [f"dout{bit}" for bit in reversed(range(16))], [f"d_dout{bit}" for bit in reversed(range(16))]),
                ("apins", "to_pins", [f"q_{pin}" for pin in drive.INPUTS], [f"{pin}_source" for pin in drive.INPUTS])):
            groups, found = brackets(ELEMENTS[name])
            self.assertEqual(found, model)
            self.assertEqual(groups, [inputs, outputs])

    def test_only_dout_is_bridged(self):
        bridges = [name for name, words in ELEMENTS.items() if name.startswith("a") and brackets(words)[1] == "to_logic"]
        self.assertEqual(bridges, ["asense_dout"])
        self.assertEqual(len([line for line in LINES if "adc_bridge" in line]), 1)

    def test_core_pins_come_from_buffers_only(self):
        for pin in drive.INPUTS:
            self.assertEqual(ELEMENTS[f"xb{pin}"], [pin, f"{pin}_source", "vdd", "0", "sg13g2_buf_2"])
            self.assertNotIn(f"v{pin}", ELEMENTS)
            self.assertNotIn(f"vuser_{pin}", ELEMENTS)
        self.assertEqual(ELEMENTS["xbclk"], ["clk", "clk_source", "vdd", "0", "sg13g2_buf_4"])

    def test_saved_nodes(self):
        saved = next(line for line in LINES if line.startswith(".save")).split()
        for node in ("v(xarray.xr0.vt)", "v(xarray.xr0.xc0.q)", "v(xarray.xr1.xc0.q)", "v(rl0)", "v(clk)", "v(ce)", "v(dout0)", "v(wwl0)"):
            self.assertIn(node, saved)


class Ports(unittest.TestCase):
    """The deck, the wrapper and the port lines that the build checks agree bit by bit."""

    def port_lines(self):
        lines = [line for line in (ROOT / "benches/cosim/ports.txt").read_text().splitlines() if not line.startswith("#")]
        return [re.fullmatch(r"VL_DATA\(\d*,(\w+),(\d+),(\d+)\)", line).groups() for line in lines]

    def test_order_and_widths(self):
        vectors = {**gen_pattern.INPUT_VECTORS, **gen_pattern.OUTPUT_VECTORS}
        self.assertEqual([name for name, _, _ in self.port_lines()], [*gen_pattern.INPUT_VECTORS, *gen_pattern.OUTPUT_VECTORS])
        for name, top, bottom in self.port_lines():
            self.assertEqual(len(vectors[name]), int(top) - int(bottom) + 1, name)
            self.assertLess(int(top), 31, name)

    def test_wrapper_bits(self):
        # Each port of kt_ctrl sits in its vector where the deck puts the bits of that name
        vectors = {**gen_pattern.INPUT_VECTORS, **gen_pattern.OUTPUT_VECTORS}
        text = (ROOT / "benches/cosim/kt_ctrl_cosim.v").read_text()
        connections = re.findall(r"\.(\w+)\s*\((\w+)(?:\[(\d+)(?::(\d+))?\])?\)", text)
        for port, vector, top, bottom in connections:
            bits = vectors[vector]
            high = int(top) if top else len(bits) - 1
            low = int(bottom) if bottom else (high if top else 0)
            names = [bits[len(bits) - 1 - index] for index in range(high, low - 1, -1)]
            stem = port.removeprefix("core_")
            wanted = [stem] if high == low else [f"{stem}{bit}" for bit in range(high - low, -1, -1)]
            self.assertEqual(names, wanted, port)
        self.assertEqual(len(connections), 17)

    def test_deck_element_counts(self):
        groups, model = brackets(ELEMENTS["actrl"])
        self.assertEqual(model, "kt_ctrl_cosim")
        self.assertEqual([len(group) for group in groups], [42, 29])


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is not installed")
class LibraryCheck(unittest.TestCase):
    """The deck's control lines stop the run, with an error and a non-zero status, where the library is missing."""

    def run_check(self, folder):
        lines = [line.replace("$ROOT", str(folder)) for line in gen_pattern.library_check()]
        deck = Path(folder) / "check.sp"
        deck.write_text("\n".join(["library check", "r1 a 0 1k", "v1 a 0 1", ".tran 1n 2n", ".control", *lines, "run",
                                   "echo finished", ".endc", ".end", ""]))
        return subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=folder)

    def test_missing_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_check(folder)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("Error: no controller library", done.stdout + done.stderr)
            self.assertNotIn("finished", done.stdout)

    def test_present_library_runs(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "build/cosim").mkdir(parents=True)
            (Path(folder) / "build/cosim/kt_ctrl_cosim.so").write_bytes(b"\0")
            done = self.run_check(folder)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            self.assertIn("finished", done.stdout)


class ControllerLog(unittest.TestCase):
    def check(self, text):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "run.log"
            if text is not None:
                log.write_text(text)
            post.controller_ran(log)

    def test_clean_log(self):
        self.check("Circuit: koktail pattern\nTotal analysis time (seconds) = 12.5\n")

    def test_library_not_loaded(self):
        with self.assertRaises(wave.WaveError):
            self.check("Cannot open shared library x.so\nInstance: actrl   Message: d_cosim failed to load simulation binary x.so.\n")

    def test_wrong_port_count(self):
        with self.assertRaises(wave.WaveError):
            self.check("Warning: mismatched XSPICE/co-simulator input counts: 41/42.\n")

    def test_stimulus_not_read(self):
        with self.assertRaises(wave.WaveError):
            self.check("Instance: auser   Message:\nERROR **\n D_SOURCE: source.in file was not read successfully.\n")

    def test_missing_log(self):
        with self.assertRaises(wave.WaveError):
            self.check(None)

    def run_post(self, text, part="1", waves=None):
        """pattern_post's main on a synthetic clean run, with the given run log and part."""
        waves = synthetic.pattern_run() if waves is None else waves
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(post.wave, "read_raw", return_value=waves), \
                mock.patch.dict(os.environ, SIGNOFF_VDD=str(SUPPLY), SIGNOFF_PART=part), \
                contextlib.redirect_stdout(io.StringIO()) as printed:
            (Path(folder) / "run.log").write_text(text)
            post.main(Path(folder))
        return printed.getvalue()

    def test_post_on_a_clean_log(self):
        printed = self.run_post("Total analysis time (seconds) = 12.5\n")
        self.assertIn("errors = 0\n", printed)
        self.assertIn("t_arrival_ns = 0.55\n", printed)
        self.assertIn("t_read_ns = 1\n", printed)
        self.assertNotIn("t_input_arrival_ns", printed)

    def test_post_fails_on_a_bad_log(self):
        with self.assertRaises(wave.WaveError):
            self.run_post("d_cosim failed to load simulation binary x.so.\nTotal analysis time (seconds) = 12.5\n")


class Parts(unittest.TestCase):
    """The post judges the part that signoff ran, and fails a run that did the other part's work."""

    LOG = "Total analysis time (seconds) = 12.5\n"

    def test_part_two(self):
        printed = ControllerLog.run_post(self, self.LOG, "2.0", synthetic.pattern_run(part=2))
        self.assertIn("errors = 0\n", printed)

    def test_part_two_deck_that_ran_part_one(self):
        with self.assertRaises(wave.WaveError):
            ControllerLog.run_post(self, self.LOG, "2", synthetic.pattern_run(part=1))

    def test_part_one_deck_that_ran_part_two(self):
        with self.assertRaises(wave.WaveError):
            ControllerLog.run_post(self, self.LOG, "1", synthetic.pattern_run(part=2))

    def test_reads_right_but_cells_never_flipped(self):
        # The reads of part 2 come back right, but the cells started and ended as in part 1
        with self.assertRaises(wave.WaveError):
            ControllerLog.run_post(self, self.LOG, "2", synthetic.pattern_run(part=2, cells_from=1))

    def test_reads_of_the_other_part_are_errors(self):
        waves = synthetic.pattern_run(part=1)
        rises = access.clock_edges(waves, SUPPLY, plan.cycles(2))
        self.assertEqual(access.read_errors(waves, SUPPLY, rises, plan.cycles(2)), drive.WORDS * drive.BITS)

    def test_unknown_or_missing_part(self):
        for part in ("3", "1.5", "one"):
            with self.assertRaises((wave.WaveError, ValueError)):
                ControllerLog.run_post(self, self.LOG, part)
        with mock.patch.dict(os.environ, SIGNOFF_VDD=str(SUPPLY)), self.assertRaises(KeyError):
            os.environ.pop("SIGNOFF_PART", None)
            post.main(Path("."))

    def test_extracted_cell_names(self):
        waves = {name.replace("xr0.xc0.q", "xr0_xc0_q").replace("xr1.xc0.q", "xr1_xc0_q"): values
                 for name, values in synthetic.pattern_run().items()}
        post.cells_flipped(waves, SUPPLY, 1)

    def test_missing_cell(self):
        waves = dict(synthetic.pattern_run())
        del waves["v(xarray.xr1.xc0.q)"]
        with self.assertRaises(wave.WaveError):
            post.cells_flipped(waves, SUPPLY, 1)


class FirstRead(unittest.TestCase):
    """The DOUT latches start at the complement of the first word, so the first read is timed too."""

    def test_first_read_timed(self):
        reads = [index for index, cycle in enumerate(plan.cycles(1)) if cycle[0] == "read"]
        waves = synthetic.pattern_run(late_reads=[(reads[0], 0.5e-9)])
        rises = access.clock_edges(waves, SUPPLY, plan.cycles(1))
        self.assertAlmostEqual(access.read_access(waves, SUPPLY, rises, plan.cycles(1), first=plan.start_dout(1)), 1.5e-9, delta=2e-12)
        # without the starting word the first read is left out
        self.assertAlmostEqual(access.read_access(waves, SUPPLY, rises, plan.cycles(1)), 1.0e-9, delta=2e-12)

    def test_first_read_without_an_edge(self):
        # DOUT that already holds the first word before its read makes no edge, which counts as the rest of the cycle
        cycles = plan.cycles(1)
        waves = {name: values.copy() for name, values in synthetic.pattern_run().items()}
        first_read = next(index for index, cycle in enumerate(cycles) if cycle[0] == "read")
        before = waves["time"] < drive.edge(first_read + 1)
        for bit in range(0, drive.BITS, 2):
            waves[f"v(dout{bit})"][before] = SUPPLY
        rises = access.clock_edges(waves, SUPPLY, cycles)
        self.assertGreater(access.read_access(waves, SUPPLY, rises, cycles, first=plan.start_dout(1)), 15e-9)


class Arrival(unittest.TestCase):
    """The synthetic run moves its inputs 0.5 ns after the clock's 50% point, with 100 ps edges."""

    def arrival(self, waves):
        return post.arrival(waves, SUPPLY, np.asarray(access.clock_edges(waves, SUPPLY, plan.cycles(1))))

    def test_known_arrival(self):
        self.assertAlmostEqual(self.arrival(synthetic.pattern_run()), 0.55e-9, delta=2e-12)

    def test_latest_bit_of_a_cycle(self):
        # CE and WE both rise in cycle 1, the first write; the later of the two counts, in either order
        rises = np.asarray(access.clock_edges(synthetic.pattern_run(), SUPPLY, plan.cycles(1)))
        for first, second in (("ce", "we"), ("we", "ce")):
            waves = synthetic.pattern_run(late_pins=[(1, first, 0.3e-9), (1, second, 0.1e-9)])
            found = post.arrivals(waves, SUPPLY, rises)
            self.assertAlmostEqual(found[1], 0.85e-9, delta=2e-12)
            self.assertAlmostEqual(found[2], 0.55e-9, delta=2e-12)
            self.assertAlmostEqual(post.arrival(waves, SUPPLY, rises), 0.55e-9, delta=2e-12)

    def test_earliest_cycle_in_both_orders(self):
        # Every cycle's inputs come 0.5 ns late but one, which sets the figure wherever it is
        moving = [index for index in range(1, len(plan.cycles(1)))]
        for early in (moving[0], moving[-1]):
            waves = synthetic.pattern_run(late_inputs=[(cycle, 0.5e-9) for cycle in moving if cycle != early])
            self.assertAlmostEqual(self.arrival(waves), 0.55e-9, delta=2e-12)
        waves = synthetic.pattern_run(late_inputs=[(cycle, 0.5e-9) for cycle in moving])
        self.assertAlmostEqual(self.arrival(waves), 1.05e-9, delta=2e-12)

    def test_missing_pin(self):
        waves = dict(synthetic.pattern_run())
        del waves["v(we)"]
        with self.assertRaises(wave.WaveError):
            self.arrival(waves)

    def test_no_input_moves(self):
        waves = dict(synthetic.pattern_run())
        for pin in drive.INPUTS:
            waves[f"v({pin})"] = waves[f"v({pin})"] * 0
        with self.assertRaises(wave.WaveError):
            self.arrival(waves)


if __name__ == "__main__":
    unittest.main()
