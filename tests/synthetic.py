"""Made-up waveforms of a pattern run, for the post script's tests."""

import numpy as np

import kt_drive as drive
import pattern_plan as plan

STEP = 10e-12
SUPPLY = 1.2


class Signals:
    """Piecewise-linear signals on one time grid, each from its breakpoints."""

    def __init__(self, cycles=None):
        cycles = cycles or plan.cycles(1) + plan.cycles(2)
        self.time = np.arange(0, drive.stop_time(cycles) + STEP / 2, STEP)
        self.points = {}

    def level(self, name, start):
        self.points[name] = [(0.0, start)]

    def move(self, name, when, level, edge=100e-12):
        last = self.points[name][-1][1]
        self.points[name] += [(when, last), (when + edge, level)]

    def waves(self):
        found = {"time": self.time}
        for name, points in self.points.items():
            times, levels = zip(*sorted(points, key=lambda point: point[0]))
            found[f"v({name})"] = np.interp(self.time, times, levels)
        return found


def pattern_run(tail_back=0.2e-9, wwl_closing=0.5e-9, access=1.5e-9, read_delay=1.0e-9, flipped=(), late_reads=(), late_tails=(),
                late_inputs=(), late_closings=(), part=1, cells_from=None, late_pins=()):
    """A clean run of one part of the plan: TAIL back and WWL below 90% at these times after the falling edge,
    wordlines open access after the rising edge, DOUT at 50% read_delay after RWL at 50%, and DOUT and the
    cells of bit 0 starting as the part starts. flipped holds (cycle, bit) read back wrong; late_reads,
    late_tails, late_inputs and late_closings hold (cycle, extra delay) of DOUT, TAIL, the input edges and the
    WWL fall, and late_pins (cycle, pin, extra delay) of one input. cells_from names another part whose start
    and writes the cells of bit 0 follow instead."""
    cycles = plan.cycles(part)
    starts = plan.start_states(cells_from or part)
    signals = Signals(cycles)
    for name in ["clk", "ce", "we", "a0", "a1", "a2", "a3", *(f"din{bit}" for bit in range(drive.BITS)),
                 *(f"dout{bit}" for bit in range(drive.BITS)), *(f"wbl{bit}" for bit in range(drive.BITS))]:
        signals.level(name, SUPPLY if name.startswith("wbl") else 0.0)
    for word in range(drive.WORDS):
        signals.level(f"xarray.xr{word}.xc0.q", SUPPLY * (starts[word] & 1))
        signals.level(f"wwl{word}", 0.0)
        signals.level(f"rwl{word}", 0.0)
        signals.level(f"tail{word}", SUPPLY)
    state = {name: 0 for name in ["ce", "we", "a0", "a1", "a2", "a3"]}
    dout = plan.start_dout(part)
    for bit in range(drive.BITS):
        signals.level(f"dout{bit}", SUPPLY * (dout >> bit & 1))
    late, late_tail, late_input, late_closing = dict(late_reads), dict(late_tails), dict(late_inputs), dict(late_closings)
    late_pin = {(cycle, pin): extra for cycle, pin, extra in late_pins}
    for index, (kind, word, data) in enumerate(cycles):
        rise = drive.edge(index)
        fall = rise + drive.HIGH
        signals.move("clk", rise - 50e-12, SUPPLY)
        signals.move("clk", fall - 50e-12, 0.0)
        wanted = {"ce": int(kind != "idle"), "we": int(kind == "write"), **{f"a{bit}": word >> bit & 1 for bit in range(4)}}
        for name, value in wanted.items():
            if value != state[name]:
                signals.move(name, rise + 0.5e-9 + late_input.get(index, 0.0) + late_pin.get((index, name), 0.0), value * SUPPLY)
                state[name] = value
        if kind == "write":
            signals.move(f"wwl{word}", rise + access - 50e-12, SUPPLY)
            signals.move(f"wwl{word}", rise + access + 0.5e-9, 1.4, 0.2e-9)
            signals.move(f"xarray.xr{word}.xc0.q", rise + access + 0.5e-9, SUPPLY * (1 - (starts[word] & 1)))
            signals.move(f"tail{word}", rise + access + 0.5e-9, 0.0)
            # Both edges take 100 ps, so TAIL is at 90% 90 ps into its rise and WWL 10 ps into its fall.
            signals.move(f"tail{word}", fall + tail_back + late_tail.get(index, 0.0) - 90e-12, SUPPLY)
            signals.move(f"wwl{word}", fall, SUPPLY)
            signals.move(f"wwl{word}", fall + wwl_closing + late_closing.get(index, 0.0) - 10e-12, 0.0)
            for bit in range(drive.BITS):
                if not data >> bit & 1:
                    signals.move(f"wbl{bit}", rise + 0.8e-9, 0.0)
                    signals.move(f"wbl{bit}", fall + 1.5e-9, SUPPLY)
        elif kind == "read":
            opened = rise + access
            signals.move(f"rwl{word}", opened - 50e-12, SUPPLY)
            signals.move(f"rwl{word}", fall, 0.0)
            value = data
            for cycle, bit in flipped:
                if cycle == index:
                    value ^= 1 << bit
            for bit in range(drive.BITS):
                if (value ^ dout) >> bit & 1:
                    signals.move(f"dout{bit}", opened + read_delay + late.get(index, 0.0) - 50e-12, SUPPLY * (value >> bit & 1))
            dout = value
    return signals.waves()


def write_run(flip_time=1.0e-9, slow=(), stuck=(), lift=0.8):
    """A clean walking-1 run: each flipped Q reaches 90% of its swing flip_time after WWL at 50%.
    slow holds (cycle, bit, time) exceptions; stuck holds (cycle, bit) cells that never flip there."""
    import gen_write_time as plan

    signals = Signals()
    signals.level("clk", 0.0)
    signals.level(f"xcore.wwl{plan.WORD}", 0.0)
    signals.level(f"xcore.xr{plan.WORD}.vt", 0.0)
    for bit in range(drive.BITS):
        signals.level(f"xcore.xr{plan.WORD}.xc{bit}.q", 0.0)
    slow, stuck, before = {(cycle, bit): time for cycle, bit, time in slow}, set(stuck), 0
    for index, (kind, _, data) in enumerate(plan.cycles()):
        rise = drive.edge(index)
        signals.move("clk", rise - 50e-12, SUPPLY)
        signals.move("clk", rise + drive.HIGH - 50e-12, 0.0)
        if kind != "write":
            continue
        opened = rise + 1.5e-9
        signals.move(f"xcore.wwl{plan.WORD}", opened - 50e-12, SUPPLY)
        signals.move(f"xcore.wwl{plan.WORD}", rise + drive.HIGH + 0.5e-9, 0.0)
        signals.move(f"xcore.xr{plan.WORD}.vt", opened + 0.5e-9, lift)
        signals.move(f"xcore.xr{plan.WORD}.vt", rise + drive.HIGH, 0.0)
        for bit in range(drive.BITS):
            wanted = data >> bit & 1
            if wanted == before >> bit & 1 or (index, bit) in stuck:
                continue
            # A 1 ns edge crosses 90% (or 10%) of the swing 0.9 ns after it starts.
            taken = slow.get((index, bit), flip_time)
            signals.move(f"xcore.xr{plan.WORD}.xc{bit}.q", opened + taken - 0.9e-9, wanted * SUPPLY, 1e-9)
        before = data
        for cycle, bit in stuck:
            if cycle == index:
                before ^= 1 << bit
    return signals.waves()
