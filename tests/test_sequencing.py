from pathlib import Path

import numpy as np
import pytest

from meas import sequencing, startup
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
HOLD = {"hold_from": 1.5e-6, "hold_to": 6e-6}


def record(drawn=20e-6, reference=100e-6, vdd=1.8):
    """dvdd up from 1 us, vdda held at 0 V until 6 us, then code 0 on the gate lines."""
    time = np.linspace(0, 28e-6, 28001)
    vdda = np.clip((time - 6e-6) / 1e-6, 0, 1) * vdd
    table = {"time": time, "v(vdda)": vdda, sequencing.CURRENT: np.where(time < 6e-6, -drawn, -3e-3),
             startup.REFERENCE: reference * (1 - np.exp(-np.clip(time - 6e-6, 0, None) / 0.1e-6))}
    for line, gate, dummy in zip(sequencing.LINES, sequencing.GATES, sequencing.DUMMIES):
        selected = line in sequencing.SELECTED
        table[gate] = vdda * selected
        table[dummy] = vdda * (not selected)
    return table


def test_correct_sequence():
    figures = sequencing.measure_table(record(), HOLD)
    assert figures["backfeed_ua"] == pytest.approx(20, rel=1e-6)
    assert figures["code_errors"] == 0
    assert figures["reference_err_pct"] < 1e-3


def test_backfeed_is_the_largest_in_the_hold_only():
    table = record(drawn=10e-6)
    held = (table["time"] > 3e-6) & (table["time"] < 3.2e-6)
    table[sequencing.CURRENT][held] = -40e-6
    # the supplies' charging current after the hold is not back-feed
    assert sequencing.backfeed(table, **HOLD) == pytest.approx(40, rel=1e-6)


def test_current_into_dvdd_is_not_drawn():
    table = record()
    table[sequencing.CURRENT] = -table[sequencing.CURRENT]
    assert sequencing.backfeed(table, **HOLD) == pytest.approx(-20, rel=1e-6)


def test_selected_line_left_low_and_idle_line_left_high():
    table = record()
    table["v(xdut.ga0)"] = table["v(vdda)"] * 0.5
    assert sequencing.code_errors(table) == 1
    table = record()
    table["v(xdut.gb7)"] = table["v(vdda)"].copy()
    table["v(xdut.gb7_off)"] = 0 * table["v(vdda)"]
    assert sequencing.code_errors(table) == 2


def test_dummy_of_the_selected_branch_must_be_off():
    table = record()
    table["v(xdut.ga0_off)"] = table["v(vdda)"].copy()
    assert sequencing.code_errors(table) == 1


def test_dead_reference_counts_as_not_started():
    figures = sequencing.measure_table(record(reference=1e-9), HOLD)
    assert figures["reference_err_pct"] == 100


def test_vdda_not_held_down_fails():
    table = record()
    table["v(vdda)"] = table["v(vdda)"] + 0.5
    with pytest.raises(MeasureError, match="held down"):
        sequencing.backfeed(table, **HOLD)


def test_hold_outside_the_record_fails():
    with pytest.raises(MeasureError, match="not inside"):
        sequencing.backfeed(record(), 1.5e-6, 60e-6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        sequencing.measure(tmp_path)
    (tmp_path / "schedule.txt").write_text("hold_from 1.5e-6 hold_to 6e-6\n")
    (tmp_path / "sequencing.dat").write_text((CASES / "sequencing_garbled.dat").read_text())
    with pytest.raises(MeasureError):
        sequencing.measure(tmp_path)
