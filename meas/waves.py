"""Tables written by ngspice, and edges found in them."""

import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A bench result that cannot be measured."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, required=()):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} has no data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = dict(zip(names, data.T))
    missing = [name for name in ("time", *required) if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def read_values(path, required=()):
    """Name and value pairs from a line such as 'first 2E-09 code 1.2E-09'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    words = path.read_text().split()
    if len(words) % 2:
        raise MeasureError(f"{path}: names and values do not pair up")
    values = {}
    for name, word in zip(words[0::2], words[1::2]):
        try:
            values[name] = float(word)
        except ValueError:
            raise MeasureError(f"{path}: {name} is {word!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}: {name} is not finite")
    missing = [name for name in required if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


def crossings(time, value, level=0.0, rising=True):
    """Times at which value passes level upward (or downward), by linear interpolation."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cubic_crossings(time, value, level=0.0, rising=True):
    """Crossing times refined on a cubic through the two samples either side of each crossing.

    A straight line through the two nearest samples puts a 30 ps edge up to 0.1 ps off on 5 ps
    steps, which is 0.15 degrees at 5 GHz.
    """
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    linear = crossings(time, value, level, rising)
    refined = []
    for i, guess in zip(index, linear):
        if i < 1 or i + 2 >= len(time):
            refined.append(guess)
            continue
        # fit on the scaled interval so that the root lies between 0 and 1
        t0, span = time[i], time[i + 1] - time[i]
        x = (time[i - 1:i + 3] - t0) / span
        poly = np.polyfit(x, value[i - 1:i + 3] - level, 3)
        roots = np.roots(poly)
        inside = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= 1 + 1e-9]
        if len(inside) != 1:
            refined.append(guess)
            continue
        refined.append(t0 + inside[0] * span)
    return np.array(refined)


def sample(time, value, at):
    """Value at the given times, by linear interpolation, inside the record only."""
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("a sample time lies outside the record")
    return np.interp(at, time, value)


def mean_between(time, value, start, stop):
    """Time-weighted mean over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("an averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate((sample(time, value, [start]), value[inside], sample(time, value, [stop])))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def fundamental(time, value, start, stop, frequency):
    """Complex amplitude of the fundamental over [start, stop], a whole number of periods."""
    inside = (time >= start) & (time <= stop)
    t, v = time[inside], value[inside] * np.exp(-2j * np.pi * frequency * time[inside])
    if len(t) < 20:
        raise MeasureError("too few samples for the fundamental")
    mean = np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0])
    return complex(2 * mean)


def wrap180(degrees):
    return (np.asarray(degrees) + 180.0) % 360.0 - 180.0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a measurement on the bench's run folder, print its figures, and fail loudly."""
    try:
        figures = measure(run_folder())
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)
