import numpy as np
import pytest

from meas import testbus
from meas.waves import MeasureError

STEP = 50e-6
KEEP_ALIVE = 40e-6
MISSION = {"ref": 100e-6, "tail_a": 1.0e-3, "tail_b": 1.01e-3, "buf": 2.0e-3}


def branch_table(total, time):
    """Device currents of one branch that add up to total, spread unevenly, with beta 100."""
    shares = np.array([0.4, 0.3, 0.2, 0.1, 0.0, 0.0, 0.0, 0.0])
    table = {}
    for column, share in zip(testbus.branch_columns(0), np.repeat(shares, 2)):
        table[column] = np.full_like(time, share * total * (100 / 101 if column.endswith("[ic]") else 1 / 101))
    return table


def record(readings, mission=MISSION):
    """Mission currents throughout, and the bus carrying the given reading in each test step."""
    time = np.linspace(0, 6 * STEP, 6001)
    # a step holds its value up to and including its last sample
    step = np.clip(np.ceil(time / STEP) - 1, 0, 5).astype(int)
    bus = np.zeros_like(time)
    for index, value in readings.items():
        bus[step == index] = value
    table = {"time": time, "i(vtbus)": bus,
             testbus.REFERENCE: np.full_like(time, mission["ref"]),
             testbus.BUFFER: np.full_like(time, mission["buf"])}
    for branch, total in ((testbus.TAIL_A_BRANCH, mission["tail_a"] + KEEP_ALIVE),
                          (testbus.TAIL_B_BRANCH, mission["tail_b"] + KEEP_ALIVE),
                          (testbus.IDLE_BRANCH, KEEP_ALIVE)):
        own = branch_table(total, time)
        for column, name in zip(testbus.branch_columns(0), testbus.branch_columns(branch)):
            table[name] = own[column]
    return table


def exact():
    return {1: 100e-6, 2: -1.0e-3, 3: -1.01e-3, 4: -2.0e-3}


def test_exact_readings():
    figures = testbus.measure_table(record(exact()), {"step": STEP})
    assert figures["max_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ref_mission_ua"] == pytest.approx(100)


def test_tail_currents_from_branch_devices():
    # each tail is its branch's collector and base current less the idle branch's keep-alive
    figures = testbus.measure_table(record(exact()), {"step": STEP})
    assert figures["tail_a_mission_ua"] == pytest.approx(1000, rel=1e-9)
    assert figures["tail_b_mission_ua"] == pytest.approx(1010, rel=1e-9)


def test_swapped_tails_read_wrong():
    readings = exact()
    readings[2], readings[3] = -1.01e-3, -1.0e-3
    figures = testbus.measure_table(record(readings), {"step": STEP})
    assert figures["tail_a_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["tail_b_error_pct"] == pytest.approx(100 / 101, rel=1e-6)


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
    for column in testbus.branch_columns(testbus.TAIL_B_BRANCH):
        table[column] = table[column.replace(f"xq{testbus.TAIL_B_BRANCH}_", f"xq{testbus.IDLE_BRANCH}_")]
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


def test_missing_device_column_fails(tmp_path):
    table = record(exact())
    names = [name for name in table if name != testbus.branch_columns(testbus.IDLE_BRANCH)[3]]
    lines = [" ".join(names)] + [" ".join(f"{table[name][row]:.9e}" for name in names) for row in range(0, 6001, 50)]
    (tmp_path / "testbus.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "schedule.txt").write_text(f"step {STEP}\n")
    with pytest.raises(MeasureError, match="no column"):
        testbus.measure(tmp_path)
