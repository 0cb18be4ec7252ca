from pathlib import Path

import numpy as np
import pytest

from meas import startup
from meas.waves import MeasureError, read_table, read_values

CASES = Path(__file__).parent / "cases"


def record(ramp, settle, final=100e-6, vdd=1.8, stop=None):
    """Supply ramping from 0 over ramp; the reference follows and then settles exponentially."""
    stop = stop or ramp * 1.71 / vdd + 5.5e-6
    time = np.linspace(0, stop, 20001)
    vdda = np.minimum(time / ramp, 1) * vdd
    current = final * (1 - np.exp(-time / settle))
    return {"time": time, "v(vdda)": vdda, startup.REFERENCE: current}


def test_fast_settling_passes():
    figures = startup.measure_table(record(1e-6, 0.1e-6), {"final": 100e-6, "ramp": 1e-6})
    assert figures["settle_err_pct"] < 1e-3
    assert figures["ready_us"] == pytest.approx(0.95, abs=1e-3)


def test_known_error_two_us_after_ready():
    # ready at 95 us, read at 97 us: exp(-97/20) of the final value is still missing
    figures = startup.measure_table(record(100e-6, 20e-6), {"final": 100e-6, "ramp": 100e-6})
    assert figures["settle_err_pct"] == pytest.approx(100 * np.exp(-97 / 20), rel=1e-3)


def test_reference_that_never_starts_fails_against_the_operating_point():
    dead = record(1e-6, 0.1e-6, final=1e-9)
    figures = startup.measure_table(dead, {"final": 100e-6, "ramp": 1e-6})
    assert figures["settle_err_pct"] > 99


def test_dead_final_value_counts_as_not_started():
    final = read_values(CASES / "final_dead.txt")
    figures = startup.measure_table(record(1e-6, 0.1e-6, final=1.2e-9), final)
    assert figures["settle_err_pct"] == startup.NOT_STARTED_PCT


def test_supply_that_stops_short_fails():
    short = record(1e-6, 0.1e-6, vdd=1.6)
    with pytest.raises(MeasureError, match="1.71"):
        startup.measure_table(short, {"final": 100e-6, "ramp": 1e-6})


@pytest.mark.parametrize("stop", [2e-6, 5.9e-6])
def test_record_too_short_fails(stop):
    # ready at 0.95 us, so the record must reach 5.95 us
    short = record(1e-6, 0.1e-6, stop=stop)
    with pytest.raises(MeasureError, match="5 us"):
        startup.measure_table(short, {"final": 100e-6, "ramp": 1e-6})


def test_record_just_long_enough_passes():
    figures = startup.measure_table(record(1e-6, 0.1e-6, stop=5.96e-6), {"final": 100e-6, "ramp": 1e-6})
    assert figures["settle_err_pct"] < 1e-3


def ringing_peak_pct(amplitude=0.04, decay=3e-6, period=1e-6, hold=3.5e-6):
    x = np.linspace(0, hold, 350001)
    return 100 * np.max(np.abs(amplitude * np.exp(-x / decay) * np.sin(2 * np.pi * x / period)))


def test_ringing_through_the_final_value_fails():
    # The reference crosses its final value exactly 2 us after vdda reaches 1.71 V, and rings 4 % about it.
    table = read_table(CASES / "startup_ringing.dat", ("v(vdda)", startup.REFERENCE))
    figures = startup.measure_table(table, read_values(CASES / "final_ringing.txt"))
    assert figures["settle_err_pct"] == pytest.approx(ringing_peak_pct(), rel=0.01)
    assert figures["settle_err_pct"] > 1
    assert figures["settle_worst_us"] == pytest.approx(2.24, abs=0.02)


@pytest.mark.parametrize("late", [True, False])
def test_worst_departure_in_either_order(late):
    table = record(1e-6, 0.1e-6)
    time = table["time"]
    # a 3 % dip and a 1.5 % bump, one early in the interval and one late
    early_time, late_time = 3.2e-6, 5.9e-6
    big, small = (late_time, early_time) if late else (early_time, late_time)
    table[startup.REFERENCE] = table[startup.REFERENCE] * (1 - 0.03 * (np.abs(time - big) < 20e-9)
                                                          + 0.015 * (np.abs(time - small) < 20e-9))
    figures = startup.measure_table(table, {"final": 100e-6, "ramp": 1e-6})
    assert figures["settle_err_pct"] == pytest.approx(3.0, rel=1e-3)
    assert figures["settle_worst_us"] == pytest.approx(1e6 * big - 0.95, abs=0.03)


def test_disturbance_after_the_hold_is_not_counted():
    table = long_record()
    time = table["time"]
    table[startup.REFERENCE] = table[startup.REFERENCE] * (1 - 0.2 * (np.abs(time - 7e-6) < 20e-9))
    figures = startup.measure_table(table, startup.settled_final(table))
    assert figures["settle_err_pct"] < 1e-3


def test_disturbance_before_the_settle_point_is_not_counted():
    table = record(1e-6, 0.1e-6)
    time = table["time"]
    table[startup.REFERENCE] = table[startup.REFERENCE] * (1 - 0.2 * (np.abs(time - 2.5e-6) < 20e-9))
    figures = startup.measure_table(table, {"final": 100e-6, "ramp": 1e-6})
    assert figures["settle_err_pct"] < 1e-3


def test_garbled_record_fails(tmp_path):
    lines = (CASES / "startup_ringing.dat").read_text().splitlines()
    lines[300] = lines[300].split()[0] + " 1.8 timestep"
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "run.log").write_text(startup.PRESET_LINE + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        startup.measure(tmp_path)


def long_record(settle=0.1e-6, drift=0.0, final=100e-6):
    """A 1 us ramp and 20 us past 1.71 V; drift is a linear rise over the last 15 us, as a fraction."""
    table = record(1e-6, settle, final=final, stop=0.95e-6 + 20e-6)
    time = table["time"]
    table[startup.REFERENCE] = table[startup.REFERENCE] * (1 + drift * np.clip((time - time[-1]) / 15e-6 + 1, 0, 1))
    return table


def test_final_value_from_the_end_of_the_record():
    assert startup.settled_final(long_record())["final"] == pytest.approx(100e-6, rel=1e-9)


@pytest.mark.parametrize("drift, started", [(1e-5, True), (1e-3, False), (-1e-3, False)])
def test_final_value_that_still_moves_counts_as_not_started(drift, started):
    table = long_record(drift=drift)
    final = startup.settled_final(table)
    assert final["drift_pct"] == pytest.approx(100 * abs(drift) * 10 / 15, rel=0.05)
    figures = startup.measure_table(table, final)
    if started:
        assert figures["settle_err_pct"] < 0.01
    else:
        assert figures["settle_err_pct"] == startup.NOT_STARTED_PCT


def test_final_value_needs_20_us_after_the_supply():
    with pytest.raises(MeasureError, match="20 us"):
        startup.settled_final(record(1e-6, 0.1e-6))


def write_run(folder, table, log="ngspice output\nseq_cosim: register preset to ref\nmore output\n"):
    lines = [" time v(vdda) " + startup.REFERENCE]
    lines += [f" {t:.10e} {v:.10e} {i:.10e}" for t, v, i in zip(table["time"], table["v(vdda)"], table[startup.REFERENCE])]
    (folder / "startup.dat").write_text("\n".join(lines) + "\n")
    if log is not None:
        (folder / "run.log").write_text(log)


@pytest.mark.parametrize("log", [None, "ngspice output\nno preset here\n"])
def test_run_without_the_preset_fails(tmp_path, log):
    write_run(tmp_path, long_record(settle=1e-6), log=log)
    with pytest.raises(MeasureError, match="preset to ref"):
        startup.measure(tmp_path)


def test_whole_record_against_its_own_final_value(tmp_path):
    write_run(tmp_path, long_record(settle=1e-6))
    figures = startup.measure(tmp_path)
    # ready at 0.95 us, read at 2.95 us, 1 us time constant
    assert figures["settle_err_pct"] == pytest.approx(100 * np.exp(-2.95), rel=1e-3)


def test_dead_reference_at_the_end_counts_as_not_started(tmp_path):
    write_run(tmp_path, long_record(final=1e-9))
    figures = startup.measure(tmp_path)
    assert figures["settle_err_pct"] == startup.NOT_STARTED_PCT


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        startup.measure(tmp_path)
