"""Waveform reading and edge finding for the koktail benches' post scripts."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform that is missing, cut short or not what the bench asked for."""


def read_raw(path):
    """An ngspice binary raw file as {lower-case vector name: array}, with 'time' among them."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveError(f"{path}: no 'Binary:' section (write the raw file in binary)")
    header = data[:marker].decode("ascii", errors="replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):\s*(.*)$", header))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveError(f"{path}: header lacks the variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise WaveError(f"{path}: complex data, not a transient")
    listing = header.split("\nVariables:", 1)[-1].strip().splitlines()
    names = [line.split()[1].lower() for line in listing if len(line.split()) >= 3]
    if len(names) != count or count < 2 or points < 2:
        raise WaveError(f"{path}: {len(names)} variable names for {count} variables, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise WaveError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(body[: 8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise WaveError(f"{path}: data holds nan or inf")
    waves = {name: table[:, column].copy() for column, name in enumerate(names)}
    if names[0] != "time" or np.any(np.diff(waves["time"]) < 0):
        raise WaveError(f"{path}: the first vector is not a rising time")
    return waves


def vector(waves, name):
    """A vector by its name as written, v(x) or x."""
    key = name.lower()
    for candidate in (key, key[2:-1] if key.startswith("v(") and key.endswith(")") else f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise WaveError(f"no vector {name} in the raw file")


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 (rising) or -1 (falling)")
    above = values >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    share = (level - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def first_crossing(time, values, level, direction, after, before=math.inf):
    """The first crossing in (after, before), or None."""
    found = crossings(time, values, level, direction)
    found = found[(found > after) & (found < before)]
    return float(found[0]) if found.size else None


def value_at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, values))


def peak(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise WaveError(f"no time point between {start:.4g} and {stop:.4g} s")
    return float(values[inside].max())


def mean_current(waves, source, start, stop):
    """Mean current that a voltage source delivers between two times, in A (positive when it feeds the circuit)."""
    time, current = waves["time"], vector(waves, f"i({source})")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"{start:.4g} to {stop:.4g} s is no window inside the run")
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(times, time, current)
    return -float(np.trapezoid(values, times) / (stop - start))


def logic_level(volts, supply):
    """1 above 90% of the supply, 0 below 10%, None between."""
    if volts >= 0.9 * supply:
        return 1
    if volts <= 0.1 * supply:
        return 0
    return None


def say(bench, figure, value):
    """Print a figure the way signoff reads it: the bench's name is implied."""
    if value is None or not math.isfinite(value):
        raise WaveError(f"{bench}.{figure} could not be measured")
    print(f"{figure} = {value:.6g}")


def post(name, measure):
    """Run a post script: measure(run folder) prints the figures; any missing or garbled input fails it."""
    try:
        measure(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (WaveError, KeyError, ValueError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
