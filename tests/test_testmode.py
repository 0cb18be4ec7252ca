import numpy as np
import pytest

from meas import testmode
from meas.waves import MeasureError

PERIOD = 200e-12
ENTRY, LEAVE, STOP = 9.2e-9, 13.2e-9, 19.2e-9
SCHEDULE = {"period": PERIOD, "entry": ENTRY, "leave": LEAVE}
DVDD = 1.2


def ramp(time, start, length, rising=True):
    """0 to DVDD (or back) linearly from start over length."""
    up = np.clip((time - start) / length, 0, 1) * DVDD
    return up if rising else DVDD - up


def record(kill_rise=150e-12, kill_fall=100e-12, lag_deg=5.0, settle_at=15e-9, returned_deg=0.0, entry_ma=8.0,
           mission_ma=6.0):
    """Output 30 deg behind the reference before entry, lag_deg more from entry until settle_at and
    returned_deg more after it, and a current bump after entry."""
    time = np.arange(0, STOP, 1e-12)
    phase = np.radians(30 + lag_deg * ((time > ENTRY) & (time < settle_at)) + returned_deg * (time >= settle_at))
    reference = np.sin(2 * np.pi * time / PERIOD)
    output = np.sin(2 * np.pi * time / PERIOD - phase)
    test_en = np.where((time > ENTRY) & (time < LEAVE), DVDD, 0.0)
    kill = np.where(time < LEAVE, ramp(time, ENTRY + 50e-12, kill_rise / 0.8),
                    ramp(time, LEAVE + 50e-12, kill_fall / 0.8, rising=False))
    current = np.full_like(time, mission_ma * 1e-3)
    current[(time > ENTRY + 1e-9) & (time < ENTRY + 1.4e-9)] = entry_ma * 1e-3
    table = {"time": time, "v(xphase0.src_p)": reference / 2, "v(xphase0.src_n)": -reference / 2,
             "v(out_p)": output / 2, "v(out_n)": -output / 2, "v(test_en)": test_en, "v(xdut.kill_4)": kill,
             "i(vpi)": -current, "i(vbuf)": 0 * time, "i(vana)": 0 * time, "i(vdig)": 0 * time}
    return table


def test_known_kill_edges():
    figures = testmode.measure_table(record(), SCHEDULE)
    assert figures["kill_rise_ps"] == pytest.approx(150, rel=0.02)
    assert figures["kill_fall_ps"] == pytest.approx(100, rel=0.02)


@pytest.mark.parametrize("rise, fall", [(300e-12, 100e-12), (100e-12, 300e-12)])
def test_slow_edge_in_either_direction(rise, fall):
    figures = testmode.measure_table(record(kill_rise=rise, kill_fall=fall), SCHEDULE)
    assert figures["kill_rise_ps"] == pytest.approx(1e12 * rise, rel=0.02)
    assert figures["kill_fall_ps"] == pytest.approx(1e12 * fall, rel=0.02)
    assert figures["kill_edge_ps"] == pytest.approx(300, rel=0.02)


def test_entry_current_over_two_ns_and_one_period():
    # a 400 ps bump to 10 mA from 6 mA, 1 ns after test_en rises
    figures = testmode.measure_table(record(entry_ma=10.0), SCHEDULE)
    assert figures["idd_entry_ma"] == pytest.approx(6.0 + 4.0 * 0.4 / 2, rel=1e-3)
    assert figures["idd_entry_peak_ma"] == pytest.approx(10.0, rel=1e-3)
    assert figures["idd_mission_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["idd_exit_ma"] == pytest.approx(6.0, rel=1e-3)
    assert figures["idd_exit_peak_ma"] == pytest.approx(6.0, rel=1e-3)


def test_larger_of_entry_and_exit_current():
    table = record(entry_ma=6.0)
    time = table["time"]
    table["i(vdig)"] = -4e-3 * ((time > LEAVE + 0.5e-9) & (time < LEAVE + 1.0e-9))
    figures = testmode.measure_table(table, SCHEDULE)
    assert figures["idd_test_ma"] == pytest.approx(6.0 + 4.0 * 0.5 / 2, rel=1e-3)
    assert figures["idd_test_ma"] == pytest.approx(figures["idd_exit_ma"])
    figures = testmode.measure_table(record(entry_ma=10.0), SCHEDULE)
    assert figures["idd_test_ma"] == pytest.approx(figures["idd_entry_ma"])


def test_recovery_to_the_first_correct_edge():
    figures = testmode.measure_table(record(lag_deg=5.0, settle_at=15e-9), SCHEDULE)
    # rising zero crossings of the output lie 35 deg into each period until 15 ns, 30 deg after it
    first = np.ceil((15e-9 - 30 / 360 * PERIOD) / PERIOD) * PERIOD + 30 / 360 * PERIOD
    assert figures["recovery_ns"] == pytest.approx(1e9 * (first - LEAVE), abs=2e-3)


def test_error_under_the_limit_counts_as_recovered():
    figures = testmode.measure_table(record(lag_deg=0.5, settle_at=16e-9), SCHEDULE)
    assert figures["recovery_ns"] < 0.2


@pytest.mark.parametrize("returned", [11.25, -11.25, 1.5])
def test_output_back_at_another_phase_fails(returned):
    with pytest.raises(MeasureError, match="returns"):
        testmode.measure_table(record(lag_deg=0.0, returned_deg=returned), SCHEDULE)


def test_output_that_never_settles_fails():
    table = record()
    time = table["time"]
    wobble = np.sin(2 * np.pi * time / PERIOD - np.radians(30 + 5 * np.sin(2 * np.pi * time / 1e-9)))
    table["v(out_p)"], table["v(out_n)"] = wobble / 2, -wobble / 2
    with pytest.raises(MeasureError, match="returns"):
        testmode.measure_table(table, SCHEDULE)


def test_kill_that_never_rises_fails():
    table = record()
    table["v(xdut.kill_4)"] = 0 * table["time"]
    with pytest.raises(MeasureError, match="never rises"):
        testmode.measure_table(table, SCHEDULE)


def test_schedule_past_the_record_fails():
    with pytest.raises(MeasureError, match="does not hold"):
        testmode.measure_table(record(), {"period": PERIOD, "entry": ENTRY, "leave": 19.5e-9})


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        testmode.measure(tmp_path)
