import numpy as np
import pytest

from meas import testbus
from meas.waves import MeasureError

STEP = 50e-6
MISSION = {testbus.REFERENCE: 100e-6, testbus.TAIL_A: 1.0e-3, testbus.TAIL_B: 1.01e-3, testbus.BUFFER: 2.0e-3}


def record(readings):
    """Mission currents throughout, and the bus carrying the given reading in each test step."""
    time = np.linspace(0, 6 * STEP, 6001)
    # a step holds its value up to and including its last sample
    step = np.clip(np.ceil(time / STEP) - 1, 0, 5).astype(int)
    bus = np.zeros_like(time)
    for index, value in readings.items():
        bus[step == index] = value
    table = {"time": time, "i(vtbus)": bus}
    for column, value in MISSION.items():
        table[column] = np.full_like(time, value)
    return table


def exact():
    return {1: 100e-6, 2: -1.0e-3, 3: -1.01e-3, 4: -2.0e-3}


def test_exact_readings():
    figures = testbus.measure_table(record(exact()), {"step": STEP})
    assert figures["max_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ref_mission_ua"] == pytest.approx(100)


@pytest.mark.parametrize("step, value, expected", [(2, -1.02e-3, 2.0), (4, -1.96e-3, 2.0), (1, 103e-6, 3.0)])
def test_worst_branch(step, value, expected):
    readings = exact()
    readings[step] = value
    other = 3 if step != 3 else 2
    readings[other] = readings[other] * 1.01
    figures = testbus.measure_table(record(readings), {"step": STEP})
    assert figures["max_error_pct"] == pytest.approx(expected, rel=1e-6)


def test_reading_of_half_the_current():
    readings = exact()
    readings[2] = -0.5e-3
    figures = testbus.measure_table(record(readings), {"step": STEP})
    assert figures["tail_a_error_pct"] == pytest.approx(50)


def test_wrong_sign_fails():
    readings = exact()
    readings[1] = -100e-6
    with pytest.raises(MeasureError, match="wrong sign"):
        testbus.measure_table(record(readings), {"step": STEP})


def test_dead_branch_fails():
    table = record(exact())
    table[testbus.TAIL_B] = np.zeros_like(table["time"])
    with pytest.raises(MeasureError, match="no current"):
        testbus.measure_table(table, {"step": STEP})


def test_short_record_fails():
    table = record(exact())
    keep = table["time"] < 4 * STEP
    with pytest.raises(MeasureError):
        testbus.measure_table({name: value[keep] for name, value in table.items()}, {"step": STEP})


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        testbus.measure(tmp_path)
