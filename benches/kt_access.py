"""Access figures of a core run: data read back, write order, wordline timing and glitches."""

import re
from pathlib import Path

import kt_drive as drive
import kt_wave as wave


def clock_edges(waves, supply, cycles):
    """The rising CLK edges at the core, after checking that the run holds every cycle."""
    time, clk = waves["time"], wave.vector(waves, "clk")
    rises = wave.crossings(time, clk, supply / 2, 1)
    falls = wave.crossings(time, clk, supply / 2, -1)
    if len(rises) < len(cycles) or len(falls) < len(cycles) - 1:
        raise wave.WaveError(f"{len(rises)} rising CLK edges in the run, {len(cycles)} expected")
    return rises


def read_errors(waves, supply, rises, cycles, bits=range(drive.BITS)):
    """Bits read back wrong, or undecided, sampled at the next rising edge less the setup time."""
    time, errors = waves["time"], 0
    for index, (kind, _, expected) in enumerate(cycles):
        if kind != "read":
            continue
        when = rises[index + 1] - drive.SETUP
        for bit in bits:
            level = wave.logic_level(wave.value_at(time, wave.vector(waves, f"dout{bit}"), when), supply)
            errors += level != (expected >> bit) & 1
    return errors


def write_order(waves, supply, rises, cycles):
    """The least time from TAIL back above 90% to WWL below 90%, over every write."""
    time, least = waves["time"], None
    for index, (kind, word, _) in enumerate(cycles):
        if kind != "write":
            continue
        tail = wave.vector(waves, f"tail{word}")
        wordline = wave.vector(waves, f"wwl{word}")
        fell = wave.first_crossing(time, tail, 0.9 * supply, -1, rises[index], rises[index + 1])
        back = None if fell is None else wave.first_crossing(time, tail, 0.9 * supply, 1, fell, rises[index + 1])
        # The last fall through 90% is the wordline closing, whatever it did while boosted.
        closings = wave.crossings(time, wordline, 0.9 * supply, -1)
        closings = closings[(closings > rises[index]) & (closings < rises[index + 1])]
        if back is None or not closings.size:
            raise wave.WaveError(f"write of word {word} in cycle {index}: TAIL or WWL did not switch")
        closing = float(closings[-1])
        margin = closing - back
        least = margin if least is None else min(least, margin)
    return least


def after_write(waves, supply, rises, cycles):
    """The least times from WWL below 10% to the next move of a WBL, and of an address pin."""
    time = waves["time"]
    bitlines = [wave.vector(waves, f"wbl{bit}") for bit in range(drive.BITS)]
    addresses = [wave.vector(waves, f"a{bit}") for bit in range(4)]
    to_bitline = to_address = None
    for index, (kind, word, _) in enumerate(cycles):
        if kind != "write":
            continue
        off = wave.first_crossing(time, wave.vector(waves, f"wwl{word}"), 0.1 * supply, -1, rises[index], rises[index + 1])
        if off is None:
            raise wave.WaveError(f"write of word {word} in cycle {index}: WWL did not fall below 10%")
        moves = []
        for line in bitlines:
            settled = wave.value_at(time, line, off)
            moves += [wave.first_crossing(time, line, settled + 0.1 * supply, 1, off),
                      wave.first_crossing(time, line, settled - 0.1 * supply, -1, off)]
        bitline = min((move for move in moves if move is not None), default=time[-1]) - off
        edges = [wave.first_crossing(time, pin, supply / 2, direction, off) for pin in addresses for direction in (1, -1)]
        address = min((edge for edge in edges if edge is not None), default=time[-1]) - off
        to_bitline = bitline if to_bitline is None else min(to_bitline, bitline)
        to_address = address if to_address is None else min(to_address, address)
    return to_bitline, to_address


def glitch(waves, rises, cycles):
    """The highest level on a wordline that the cycle does not open."""
    time, worst = waves["time"], 0.0
    for index, (kind, word, _) in enumerate(cycles):
        if kind == "idle":
            continue
        for line in range(drive.WORDS):
            for net in ("wwl", "rwl"):
                if line == word and net == ("wwl" if kind == "write" else "rwl"):
                    continue
                worst = max(worst, wave.peak(time, wave.vector(waves, f"{net}{line}"), rises[index], rises[index + 1]))
    return worst


def input_margin(waves, supply, rises, cycles):
    """The least time from the last input edge at the core to the opened wordline at 50%."""
    time, least = waves["time"], None
    for index, (kind, word, _) in enumerate(cycles):
        if kind == "idle":
            continue
        line = wave.vector(waves, f"{'wwl' if kind == 'write' else 'rwl'}{word}")
        opened = wave.first_crossing(time, line, supply / 2, 1, rises[index], rises[index + 1])
        if opened is None:
            raise wave.WaveError(f"{kind} of word {word} in cycle {index}: the wordline did not open")
        edges = [edge for pin in drive.INPUTS for direction in (1, -1)
                 if (edge := wave.first_crossing(time, wave.vector(waves, pin), supply / 2, direction, rises[index], opened + 2e-9)) is not None]
        if edges:
            margin = opened - max(edges)
            least = margin if least is None else min(least, margin)
    if least is None:
        raise wave.WaveError("no input moved in any access cycle")
    return least


def cell(waves, word, bit, array="xarray"):
    """Q of one cell, under its schematic name or the flat name of the extracted array (xr0_xc0_q)."""
    try:
        return wave.vector(waves, f"{array}.xr{word}.xc{bit}.q")
    except wave.WaveError:
        return wave.vector(waves, f"{array}.xr{word}_xc{bit}_q")


def read_access(waves, supply, rises, cycles, bits=range(drive.BITS), wordlines="rwl", first=None):
    """The longest time from RWL at 50% to a DOUT that changes at 50%, over every read. The first read is
    timed only where first gives the word that DOUT holds before it."""
    time, longest, previous = waves["time"], None, first
    for index, (kind, word, expected) in enumerate(cycles):
        if kind != "read":
            continue
        opened = wave.first_crossing(time, wave.vector(waves, f"{wordlines}{word}"), supply / 2, 1, rises[index], rises[index + 1])
        if opened is None:
            raise wave.WaveError(f"read of word {word} in cycle {index}: RWL did not open")
        if previous is not None:
            for bit in bits:
                if (expected ^ previous) >> bit & 1:
                    direction = 1 if expected >> bit & 1 else -1
                    # A falling DOUT can follow the latch before RWL is at 50%, which counts as no delay.
                    # A DOUT that never switches counts as taking the rest of the cycle.
                    valid = wave.first_crossing(time, wave.vector(waves, f"dout{bit}"), supply / 2, direction, rises[index], rises[index + 1])
                    taken = max((rises[index + 1] if valid is None else valid) - opened, 0.0)
                    longest = taken if longest is None else max(longest, taken)
        previous = expected
    if longest is None:
        raise wave.WaveError("no DOUT changed after an opened RWL")
    return longest


def cpu_seconds(log):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log.read_text(errors="replace")) if Path(log).is_file() else []
    if not found:
        raise wave.WaveError(f"{log}: no total analysis time")
    return float(found[-1])
