from pathlib import Path

import numpy as np
import pytest

from meas import testbus
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
STEP = 50e-6
IDLE = 10e-6
SCHEDULE = {"step": STEP, "idle": IDLE}
MISSION = {"ref": 100e-6, "tail_a": 1.0e-3, "tail_b": 1.01e-3, "buf": 2.0e-3}
TAILS = {"tail_a": MISSION["tail_a"], "tail_b": MISSION["tail_b"]}


def record(readings, idle_current=0.0, ref_after=1.0, buf_after=1.0):
    """Mission currents throughout, and the bus carrying the given reading in each test step.

    Windows: mission, idle, then steps 1 to 4 (ref, tail_a, tail_b, buf), idle and mission again.
    """
    bounds = np.cumsum([0, STEP, IDLE, STEP, STEP, STEP, STEP, IDLE, IDLE])
    time = np.linspace(0, bounds[-1], 28001)
    # a window holds its value up to and including its last sample
    window = np.clip(np.searchsorted(bounds * (1 + 1e-9), time, side="left") - 1, 0, len(bounds) - 2)
    bus = np.zeros_like(time)
    bus[window == 1] = -idle_current
    for index, value in readings.items():
        bus[window == index + 1] = value
    last = window == len(bounds) - 2
    return {"time": time, "i(vtbus)": bus,
            testbus.REFERENCE: MISSION["ref"] * np.where(last, ref_after, 1.0),
            testbus.BUFFER: MISSION["buf"] * np.where(last, buf_after, 1.0)}


def exact():
    return {1: 100e-6, 2: -1.0e-3, 3: -1.01e-3, 4: -2.0e-3}


def test_exact_readings():
    figures = testbus.measure_table(record(exact()), SCHEDULE, TAILS)
    assert figures["max_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ref_mission_ua"] == pytest.approx(100)


def test_swapped_tails_read_wrong():
    readings = exact()
    readings[2], readings[3] = -1.01e-3, -1.0e-3
    figures = testbus.measure_table(record(readings), SCHEDULE, TAILS)
    assert figures["tail_a_error_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["tail_b_error_pct"] == pytest.approx(100 / 101, rel=1e-6)


@pytest.mark.parametrize("step, value, expected", [(2, -1.02e-3, 2.0), (4, -1.96e-3, 2.0), (1, 103e-6, 3.0)])
def test_worst_branch(step, value, expected):
    readings = exact()
    readings[step] = value
    other = 3 if step != 3 else 2
    readings[other] = readings[other] * 1.01
    figures = testbus.measure_table(record(readings), SCHEDULE, TAILS)
    assert figures["max_error_pct"] == pytest.approx(expected, rel=1e-6)


def test_reading_of_half_the_current():
    readings = exact()
    readings[2] = -0.5e-3
    figures = testbus.measure_table(record(readings), SCHEDULE, TAILS)
    assert figures["tail_a_error_pct"] == pytest.approx(50)


def test_wrong_sign_fails():
    readings = exact()
    readings[1] = -100e-6
    with pytest.raises(MeasureError, match="wrong sign"):
        testbus.measure_table(record(readings), SCHEDULE, TAILS)


def test_dead_branch_fails():
    with pytest.raises(MeasureError, match="no current"):
        testbus.measure_table(record(exact()), SCHEDULE, {"tail_a": 1.0e-3, "tail_b": 0.0})


def test_short_record_fails():
    table = record(exact())
    keep = table["time"] < 5 * STEP
    with pytest.raises(MeasureError):
        testbus.measure_table({name: value[keep] for name, value in table.items()}, SCHEDULE, TAILS)


def test_idle_reads_the_leakage():
    figures = testbus.measure_table(record(exact(), idle_current=2e-9), SCHEDULE, TAILS)
    assert figures["idle_ua"] == pytest.approx(2e-3)
    assert figures["max_error_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("schedule", [{"step": STEP, "idle": 0.5e-6}, {"step": STEP, "idle": 2 * STEP}])
def test_schedule_that_is_no_sequence_fails(schedule):
    with pytest.raises(MeasureError, match="no test sequence"):
        testbus.measure_table(record(exact()), schedule, TAILS)


@pytest.mark.parametrize("ref_after, buf_after", [(1.005, 0.998), (1.002, 0.995)])
def test_mission_return_is_the_larger_change(ref_after, buf_after):
    figures = testbus.measure_table(record(exact(), ref_after=ref_after, buf_after=buf_after), SCHEDULE, TAILS)
    assert figures["return_pct"] == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("ref_after, buf_after", [(0.98, 1.0), (1.0, 1.02)])
def test_mission_that_does_not_come_back_fails(ref_after, buf_after):
    with pytest.raises(MeasureError, match="come back"):
        testbus.measure_table(record(exact(), ref_after=ref_after, buf_after=buf_after), SCHEDULE, TAILS)


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        testbus.measure(tmp_path)




def test_tail_missions_from_show_table():
    devices = testbus.read_show(CASES / "mission_show.txt")
    tails = testbus.tail_missions(devices, testbus.core_emitters(CASES / "mission_netlist.spice"))
    assert tails["tail_a"] == pytest.approx(1.0e-3, rel=1e-5)
    assert tails["tail_b"] == pytest.approx(1.01e-3, rel=1e-5)


def test_show_table_reads_every_device():
    devices = testbus.read_show(CASES / "mission_show.txt")
    assert len(devices) == 13
    assert devices["q.xdut.xcore.x529.qnp"]["ic"] == pytest.approx(1.005e-3 * 0.4 * 100 / 101, rel=1e-5)


def test_garbled_show_table_fails(tmp_path):
    text = (CASES / "mission_show.txt").read_text().replace("ib ", "ib 1.2e-06 ", 1)
    (tmp_path / "show.txt").write_text(text)
    with pytest.raises(MeasureError, match="cannot read"):
        testbus.read_show(tmp_path / "show.txt")


def test_value_that_is_no_number_fails(tmp_path):
    lines = (CASES / "mission_show.txt").read_text().splitlines()
    lines[3] = lines[3].replace(lines[3].split()[1], "n/a", 1)
    (tmp_path / "show.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        testbus.read_show(tmp_path / "show.txt")


def test_device_missing_from_netlist_fails(tmp_path):
    text = (CASES / "mission_netlist.spice").read_text().replace("X530 ", "X930 ")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError, match="not an npn13G2 of the core"):
        testbus.tail_missions(testbus.read_show(CASES / "mission_show.txt"), testbus.core_emitters(tmp_path / "cells.spice"))


def test_cut_instance_name_fails():
    devices = testbus.read_show(CASES / "mission_show.txt")
    devices["q.xdut.xcore.xq10_p0"] = {"ic": 1e-4, "ib": 1e-6}
    with pytest.raises(MeasureError, match="not an npn13G2"):
        testbus.tail_missions(devices, testbus.core_emitters(CASES / "mission_netlist.spice"))


def test_netlist_without_the_core_fails(tmp_path):
    text = (CASES / "mission_netlist.spice").read_text().replace("pi_core", "other_core")
    (tmp_path / "cells.spice").write_text(text)
    with pytest.raises(MeasureError, match="no npn13G2"):
        testbus.core_emitters(tmp_path / "cells.spice")


def test_idle_branch_missing_fails():
    devices = {name: values for name, values in testbus.read_show(CASES / "mission_show.txt").items()
               if not any(f".x{number}." in name for number in (537, 538, 539, 540))}
    with pytest.raises(MeasureError, match="emitter5"):
        testbus.tail_missions(devices, testbus.core_emitters(CASES / "mission_netlist.spice"))


def test_shared_name_outside_the_core_is_ignored(tmp_path):
    text = (CASES / "mission_show.txt").read_text()
    text += ("     device q.xdut.xbias.xeight_1 q.xdut.xbias.xeight_1\n"
             "         ic                 1e-05                 2e-05\n"
             "         ib                 1e-07                 2e-07\n")
    (tmp_path / "show.txt").write_text(text)
    devices = testbus.read_show(tmp_path / "show.txt")
    assert devices["q.xdut.xbias.xeight_1"] is None
    tails = testbus.tail_missions(devices, testbus.core_emitters(CASES / "mission_netlist.spice"))
    assert tails["tail_a"] == pytest.approx(1.0e-3, rel=1e-5)


def test_shared_name_inside_the_core_fails(tmp_path):
    text = (CASES / "mission_show.txt").read_text().replace("q.xdut.xcore.x530.qnp", "q.xdut.xcore.x529.qnp")
    (tmp_path / "show.txt").write_text(text)
    with pytest.raises(MeasureError, match="both listed"):
        testbus.tail_missions(testbus.read_show(tmp_path / "show.txt"), testbus.core_emitters(CASES / "mission_netlist.spice"))
