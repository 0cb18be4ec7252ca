from pathlib import Path

import numpy as np
import pytest

from meas import startup
from meas.waves import MeasureError, read_values

CASES = Path(__file__).parent / "cases"


def record(ramp, settle, final=100e-6, vdd=1.8, stop=None):
    """Supply ramping from 0 over ramp; the reference follows and then settles exponentially."""
    stop = stop or ramp * 1.71 / vdd + 3e-6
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


def test_dead_operating_point_fails():
    final = read_values(CASES / "final_dead.txt")
    with pytest.raises(MeasureError, match="conducting"):
        startup.measure_table(record(1e-6, 0.1e-6, final=1.2e-9), final)


def test_supply_that_stops_short_fails():
    short = record(1e-6, 0.1e-6, vdd=1.6)
    with pytest.raises(MeasureError, match="1.71"):
        startup.measure_table(short, {"final": 100e-6, "ramp": 1e-6})


def test_record_too_short_fails():
    short = record(1e-6, 0.1e-6, stop=2e-6)
    with pytest.raises(MeasureError, match="2 us"):
        startup.measure_table(short, {"final": 100e-6, "ramp": 1e-6})


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        startup.measure(tmp_path)
