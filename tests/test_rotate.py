import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import rotate
from meas.waves import MeasureError

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-12
SCHEDULE = {"first": 2e-9, "code": 1.4e-9, "period": PERIOD}


def synthetic(phases, swings, supply=4.7e-3, step=0.5e-12, shift=None, offsets=None):
    """A rotate record whose windows hold the given phases (degrees) and swings (volts)."""
    spans = rotate.windows(SCHEDULE["first"], SCHEDULE["code"])
    time = np.arange(0, spans[-1][1] + 1e-12, step)
    # the output follows a new code 30 ps after its window opens, as the drivers delay it
    which = np.maximum(np.searchsorted([start for start, _ in spans], time - 30e-12, side="right") - 1, 0)
    phase = np.asarray(phases)[which].astype(float)
    if shift is not None:
        window, degrees, after = shift
        phase[(which == window) & (time > after)] += degrees
    swing = np.asarray(swings)[which]
    reference = np.sin(2 * np.pi * time / PERIOD)
    output = swing / 2 * np.sin(2 * np.pi * (time / PERIOD - phase / 360))
    if offsets is not None:
        output = output + np.asarray(offsets)[which]
    vdd = np.full_like(time, 1.8)
    common = 1.55
    return {
        "time": time,
        "v(xphase0.src_p)": 1.55 + reference / 20, "v(xphase0.src_n)": 1.55 - reference / 20,
        "v(ph_p0)": 1.55 + reference / 20, "v(ph_n0)": 1.55 - reference / 20,
        "v(xdut.pi_p)": 1.57 + output / 2, "v(xdut.pi_n)": 1.57 - output / 2,
        "v(out_p)": common + output / 2, "v(out_n)": common - output / 2,
        "v(sampler_p)": np.full_like(time, 1.6), "v(sampler_n)": np.full_like(time, 1.6),
        "v(vddbuf)": vdd,
        "i(vpi)": np.full_like(time, -2.1e-3), "i(vbuf)": np.full_like(time, -2.0e-3),
        "i(vana)": np.full_like(time, -(supply - 4.1e-3)), "i(vdig)": np.zeros_like(time),
    }


def ideal_phases(error=None, offset=37.0):
    codes = np.arange(33) % 32
    phases = offset + 11.25 * codes
    if error is not None:
        phases = phases + np.asarray(error)[codes]
    return phases % 360


def test_ideal_rotation():
    figures = rotate.measure_table(synthetic(ideal_phases(), np.full(33, 0.4)), SCHEDULE)
    assert figures["codes_ok"] == 32
    assert figures["max_error_deg"] < 0.05
    assert figures["swing_min_mvpp"] == pytest.approx(400, rel=2e-3)
    assert figures["swing_spread_db"] == pytest.approx(0, abs=0.02)
    assert figures["idd_ma"] == pytest.approx(4.7, rel=1e-6)
    assert figures["cm_below_vdd_mv"] == pytest.approx(250, abs=0.5)
    assert figures["settle_deg"] < 0.05


def test_backward_rotation_counts_no_code():
    phases = (37.0 - 11.25 * (np.arange(33) % 32)) % 360
    figures = rotate.measure_table(synthetic(phases, np.full(33, 0.4)), SCHEDULE)
    assert figures["codes_ok"] == 0


def test_double_step_fails_the_code():
    phases = (37.0 + 22.5 * (np.arange(33) % 32)) % 360
    figures = rotate.measure_table(synthetic(phases, np.full(33, 0.4)), SCHEDULE)
    assert figures["codes_ok"] == 0


def test_error_and_split_signs():
    error = np.where(np.arange(32) % 2, -2.0, 2.0)
    figures = rotate.measure_table(synthetic(ideal_phases(error), np.full(33, 0.4)), SCHEDULE)
    assert figures["max_error_deg"] == pytest.approx(2.0, abs=0.05)
    assert figures["split_deg"] == pytest.approx(-4.0, abs=0.1)
    assert figures["codes_ok"] == 32


@pytest.mark.parametrize("order", [1, -1])
def test_worst_code_in_either_order(order):
    error = np.zeros(32)
    error[5], error[20] = 3.0 * order, -1.0 * order
    figures = rotate.measure_table(synthetic(ideal_phases(error), np.full(33, 0.4)), SCHEDULE)
    # the common offset is the mean, 2/32 deg
    assert figures["max_error_deg"] == pytest.approx(3.0 - 2.0 / 32, abs=0.05)


@pytest.mark.parametrize("small", [3, 29])
def test_smallest_swing_in_either_order(small):
    swings = np.full(33, 0.4)
    swings[small] = 0.2
    figures = rotate.measure_table(synthetic(ideal_phases(), swings), SCHEDULE)
    assert figures["swing_min_mvpp"] == pytest.approx(200, rel=3e-3)
    assert figures["swing_spread_db"] == pytest.approx(6.02, abs=0.05)


def test_unsettled_window_fails():
    end = SCHEDULE["first"] + 10 * SCHEDULE["code"]
    record = synthetic(ideal_phases(), np.full(33, 0.4), shift=(10, 3.0, end - 1.5 * PERIOD))
    with pytest.raises(MeasureError, match="not settled"):
        rotate.measure_table(record, SCHEDULE)


def test_record_cut_short_fails():
    record = synthetic(ideal_phases(), np.full(33, 0.4))
    keep = record["time"] < 30e-9
    with pytest.raises(MeasureError):
        rotate.measure_table({name: value[keep] for name, value in record.items()}, SCHEDULE)


def test_dead_output_fails():
    record = synthetic(ideal_phases(), np.full(33, 0.4))
    record["v(out_p)"] = np.full_like(record["time"], 1.55)
    record["v(out_n)"] = np.full_like(record["time"], 1.55)
    with pytest.raises(MeasureError):
        rotate.measure_table(record, SCHEDULE)


def test_vbc_of_each_pair():
    record = synthetic(ideal_phases(), np.full(33, 0.4))
    record["v(sampler_n)"] = record["v(sampler_n)"] - 0.3
    figures = rotate.measure_table(record, SCHEDULE)
    assert figures["vbc_sampler_mv"] == pytest.approx(1e3 * (1.55 + 0.1 - 1.3), abs=1)
    assert figures["vbc_max_mv"] == pytest.approx(max(figures["vbc_pi_mv"], figures["vbc_buf_mv"], figures["vbc_sampler_mv"]))


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        rotate.measure(tmp_path)


def test_phase_on_the_window_edge():
    # code 10 lands at 359.95 degrees, so one of its edges sits on the window's end
    phases = ideal_phases(offset=359.95 - 112.5)
    figures = rotate.measure_table(synthetic(phases, np.full(33, 0.4)), SCHEDULE)
    assert figures["codes_ok"] == 32
    assert figures["max_error_deg"] < 0.05


def test_duty_cycle_error_does_not_move_the_phase():
    record = synthetic(ideal_phases(), np.full(33, 0.4))
    # an offset of a fifth of the amplitude moves rising and falling edges 13 degrees apart
    record["v(out_p)"] = record["v(out_p)"] + 0.02
    figures = rotate.measure_table(record, SCHEDULE)
    assert figures["max_error_deg"] < 0.05
    assert figures["codes_ok"] == 32


def duty_offset(duty_pct, swing=0.4):
    """Differential offset that makes a sine of the given swing spend duty_pct of each period above zero."""
    return swing / 2 * np.sin(np.pi * (duty_pct / 100 - 0.5))


def test_known_duty_cycle():
    offsets = np.zeros(33)
    offsets[12] = duty_offset(45.0)
    figures, codes = rotate.analyse(synthetic(ideal_phases(), np.full(33, 0.4), offsets=offsets), SCHEDULE)
    assert figures["duty_error_pct"] == pytest.approx(5.0, abs=0.02)
    assert codes[12][4] == pytest.approx(45.0, abs=0.02)
    assert codes[11][4] == pytest.approx(50.0, abs=0.02)
    assert figures["max_error_deg"] < 0.05


def test_offset_on_out_p_gives_a_long_high_time():
    record = synthetic(ideal_phases(), np.full(33, 0.4))
    record["v(out_p)"] = record["v(out_p)"] + 0.02
    figures = rotate.measure_table(record, SCHEDULE)
    # 20 mV on a 200 mV amplitude holds the difference high for asin(0.1) / pi past half a period
    assert figures["duty_error_pct"] == pytest.approx(100 * np.arcsin(0.1) / np.pi, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_duty_in_either_order(order):
    offsets = np.zeros(33)
    offsets[5], offsets[20] = duty_offset(50 + 4.0 * order), duty_offset(50 - 1.5 * order)
    figures = rotate.measure_table(synthetic(ideal_phases(), np.full(33, 0.4), offsets=offsets), SCHEDULE)
    assert figures["duty_error_pct"] == pytest.approx(4.0, abs=0.02)


def test_duty_of_the_repeated_code_zero_is_not_counted():
    offsets = np.zeros(33)
    offsets[32] = duty_offset(40.0)
    figures = rotate.measure_table(synthetic(ideal_phases(), np.full(33, 0.4), offsets=offsets), SCHEDULE)
    assert figures["duty_error_pct"] < 0.02


def test_output_stuck_high_in_a_window_fails():
    offsets = np.zeros(33)
    offsets[7] = 0.3
    with pytest.raises(MeasureError, match="window 7"):
        rotate.measure_table(synthetic(ideal_phases(), np.full(33, 0.4), offsets=offsets), SCHEDULE)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "schedule.txt").write_text("first 2E-09 code 1.4E-09 period 2E-10\n")
    shutil.copy(CASES / "rotate_garbled.dat", tmp_path / "rotate.dat")
    with pytest.raises(MeasureError, match="values under"):
        rotate.measure(tmp_path)


def test_record_without_the_output_fails(tmp_path):
    (tmp_path / "schedule.txt").write_text("first 2E-09 code 1.4E-09 period 2E-10\n")
    shutil.copy(CASES / "rotate_no_output.dat", tmp_path / "rotate.dat")
    with pytest.raises(MeasureError, match="no column .*v\\(out_p\\)"):
        rotate.measure(tmp_path)
