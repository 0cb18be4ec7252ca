"""Model parameters from the block runs, as two small tables."""

import csv
import math
from pathlib import Path

import numpy as np

from model.phasor import BRANCHES

STATES = ("native", "midpoint")

SCALARS = (
    "frequency_hz", "temperature_c",
    "split_gain", "split_turn_deg",
    "buffer_delay_deg", "buffer_delay_deg_per_v", "buffer_reference_v", "buffer_gain", "buffer_compression",
    "area_sensitivity_deg",
) + tuple(f"{state}_{name}" for state in STATES
          for name in ("tail_a_deg_per_ua", "tail_b_deg_per_ua", "common_deg_per_ua", "slope_v_per_s"))

BRANCH_NAMES = tuple(f"branch{b}_{name}" for b in range(BRANCHES) for name in ("phase_deg", "amplitude_v"))

NOISE_COLUMNS = ("frequency_hz", "tail_a_per_rthz", "reference_a_per_rthz", "load_v_per_rthz")


class ParameterError(Exception):
    """A parameter table that is missing, incomplete or garbled."""


def write_parameters(path, values):
    missing = [name for name in SCALARS + BRANCH_NAMES if name not in values]
    if missing:
        raise ParameterError(f"no value for {', '.join(missing)}")
    with open(path, "w", newline="") as table:
        table.write("name,value\n")
        for name in SCALARS + BRANCH_NAMES:
            table.write(f"{name},{values[name]:.9g}\n")


def write_noise(path, columns):
    rows = zip(*(columns[name] for name in NOISE_COLUMNS))
    with open(path, "w", newline="") as table:
        table.write(",".join(NOISE_COLUMNS) + "\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" for value in row) + "\n")


def _number(path, number, word):
    try:
        value = float(word)
    except ValueError:
        raise ParameterError(f"{path}:{number}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{path}:{number}: {word!r} is not finite")
    return value


def _rows(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path} is missing")
    with open(path, newline="") as table:
        rows = [row for row in csv.reader(table) if row]
    if len(rows) < 2:
        raise ParameterError(f"{path} has no rows")
    return path, rows


def read_parameters(path):
    """Scalars and branch phasors, every name present once and every value a finite number."""
    path, rows = _rows(path)
    if rows[0] != ["name", "value"]:
        raise ParameterError(f"{path}: the header is {rows[0]}, not name,value")
    values = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise ParameterError(f"{path}:{number}: {len(row)} fields, not 2")
        name, word = row
        if name not in SCALARS + BRANCH_NAMES:
            raise ParameterError(f"{path}:{number}: unknown parameter {name!r}")
        if name in values:
            raise ParameterError(f"{path}:{number}: {name} is given twice")
        values[name] = _number(path, number, word)
    missing = [name for name in SCALARS + BRANCH_NAMES if name not in values]
    if missing:
        raise ParameterError(f"{path}: no value for {', '.join(missing)}")
    if values["frequency_hz"] <= 0 or values["buffer_reference_v"] <= 0:
        raise ParameterError(f"{path}: the frequency and the buffer's reference amplitude must be positive")
    if any(values[f"branch{b}_amplitude_v"] <= 0 for b in range(BRANCHES)):
        raise ParameterError(f"{path}: a branch amplitude is not positive")
    return values


def read_noise(path):
    """Noise densities against frequency, frequency rising and every density positive."""
    path, rows = _rows(path)
    if tuple(rows[0]) != NOISE_COLUMNS:
        raise ParameterError(f"{path}: the header is {rows[0]}, not {','.join(NOISE_COLUMNS)}")
    data = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(NOISE_COLUMNS):
            raise ParameterError(f"{path}:{number}: {len(row)} fields, not {len(NOISE_COLUMNS)}")
        data.append([_number(path, number, word) for word in row])
    data = np.array(data)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) <= 0):
        raise ParameterError(f"{path}: the frequencies do not rise")
    if np.any(data <= 0):
        raise ParameterError(f"{path}: a frequency or density is not positive")
    return dict(zip(NOISE_COLUMNS, data.T))


def branches(values):
    """The sixteen branch phasors."""
    phase = np.array([values[f"branch{b}_phase_deg"] for b in range(BRANCHES)])
    amplitude = np.array([values[f"branch{b}_amplitude_v"] for b in range(BRANCHES)])
    return amplitude * np.exp(1j * np.radians(phase))


def split(values):
    return values["split_gain"] * np.exp(1j * np.radians(values["split_turn_deg"]))


def buffer(values):
    return {"delay_deg": values["buffer_delay_deg"], "delay_deg_per_v": values["buffer_delay_deg_per_v"],
            "reference_v": values["buffer_reference_v"], "gain": values["buffer_gain"],
            "compression": values["buffer_compression"]}


def state(values, name):
    return {key: values[f"{name}_{key}"]
            for key in ("tail_a_deg_per_ua", "tail_b_deg_per_ua", "common_deg_per_ua", "slope_v_per_s")}


def noise_sources(noise):
    return {"tail": noise["tail_a_per_rthz"], "reference": noise["reference_a_per_rthz"],
            "load": noise["load_v_per_rthz"]}
