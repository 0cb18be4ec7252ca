import numpy as np
import pytest

from meas import core, rotate
from meas.waves import MeasureError

PERIOD = 200e-12
SCHEDULE = {"first": 2e-9, "code": 1.4e-9, "period": PERIOD}
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def synthetic(phases, step=0.5e-12, late=None):
    """A core record whose windows hold the given phases in degrees."""
    spans = rotate.windows(SCHEDULE["first"], SCHEDULE["code"])
    time = np.arange(0, spans[-1][1] + 1e-12, step)
    which = np.maximum(np.searchsorted([start for start, _ in spans], time - 30e-12, side="right") - 1, 0)
    phase = np.asarray(phases, dtype=float)[which]
    if late is not None:
        window, degrees = late
        stop = spans[window][1]
        phase[(which == window) & (time > stop - PERIOD)] += degrees
    reference = np.sin(2 * np.pi * time / PERIOD)
    output = 0.2 * np.sin(2 * np.pi * (time / PERIOD - phase / 360))
    return {"time": time,
            "v(xphase0.src_p)": 1.55 + reference / 20, "v(xphase0.src_n)": 1.55 - reference / 20,
            "v(pi_p)": 1.57 + output / 2, "v(pi_n)": 1.57 - output / 2}


def grid(error=None):
    codes = np.arange(33) % 32
    phases = 80.0 + 11.25 * codes
    if error is not None:
        phases = phases + np.asarray(error)[codes]
    return phases % 360


def test_ideal_core():
    figures, _ = core.analyse(synthetic(grid()), SCHEDULE)
    assert figures["codes_ok"] == 32
    assert figures["max_error_deg"] < 0.05


@pytest.mark.parametrize("code", [3, 28])
def test_known_error_at_one_code(code):
    error = np.zeros(32)
    error[code] = 2.0
    figures, codes = core.analyse(synthetic(grid(error)), SCHEDULE)
    # the common offset takes 2/32 degrees away
    assert figures["max_error_deg"] == pytest.approx(2.0 - 2.0 / 32, abs=0.03)
    assert codes[code][2] > 1.9


def test_errors_of_both_signs_pick_the_larger():
    for first, second in ((1.0, -2.5), (-2.5, 1.0)):
        error = np.zeros(32)
        error[4], error[20] = first, second
        figures, _ = core.analyse(synthetic(grid(error)), SCHEDULE)
        assert figures["max_error_deg"] == pytest.approx(2.5 - 1.5 / 32, abs=0.03)


def test_midpoint_late_gives_positive_split():
    error = np.zeros(32)
    error[1::2] = 0.5
    figures, _ = core.analyse(synthetic(grid(error)), SCHEDULE)
    assert figures["split_deg"] == pytest.approx(0.5, abs=0.02)


def test_unsettled_window_fails():
    with pytest.raises(MeasureError, match="not settled"):
        core.analyse(synthetic(grid(), late=(7, 2.0)), SCHEDULE)


def test_short_record_fails():
    table = synthetic(grid())
    keep = table["time"] < 30e-9
    with pytest.raises(MeasureError):
        core.analyse({name: value[keep] for name, value in table.items()}, SCHEDULE)


def test_missing_output_column_fails(tmp_path):
    table = synthetic(grid(), step=2e-12)
    names = ["time", "v(xphase0.src_p)", "v(xphase0.src_n)", "v(pi_p)"]
    rows = [" ".join(f"{table[name][row]:.9e}" for name in names) for row in range(len(table["time"]))]
    (tmp_path / "core.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    (tmp_path / "schedule.txt").write_text("first 2e-09 code 1.4e-09 period 2e-10\n")
    with pytest.raises(MeasureError, match="no column"):
        core.measure(tmp_path)


def test_garbled_schedule_fails(tmp_path):
    (tmp_path / "schedule.txt").write_text((CASES / "schedule_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        core.measure(tmp_path)
