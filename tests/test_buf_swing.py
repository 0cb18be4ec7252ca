import numpy as np
import pytest

from meas import buf_swing
from meas.waves import MeasureError

PERIOD = 200e-12
SCHEDULE = {"period": PERIOD, "periods": 15.0, "measured": 5.0}
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def synthetic(swing=0.44, lag=15.0, step=1e-12, scale=None):
    """A buffer record: a sine of the given differential swing, lag degrees behind its input.

    scale, if given, multiplies the output's swing in each of the 15 periods.
    """
    time = np.arange(0, 15 * PERIOD + step / 2, step)
    phase = 2 * np.pi * time / PERIOD
    source = 0.27 * np.sin(phase) / 2
    output = swing * np.sin(phase - np.radians(lag)) / 2
    if scale is not None:
        output = output * np.asarray(scale, dtype=float)[np.minimum((time / PERIOD).astype(int), 14)]
    return {"time": time,
            "v(in_p)": 1.55 + source / 2, "v(in_n)": 1.55 - source / 2,
            "v(out_p)": 1.554 + output / 2, "v(out_n)": 1.554 - output / 2,
            "i(vbuf)": np.full_like(time, -2.16e-3)}


def write(folder, table, names=None):
    names = names or ["time", *buf_swing.COLUMNS]
    rows = [" ".join(f"{table[name][row]:.9e}" for name in names) for row in range(len(table["time"]))]
    (folder / "buf_swing.dat").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    (folder / "schedule.txt").write_text("period 2e-10 periods 15 measured 5\n")


def test_known_swing():
    figures = buf_swing.analyse(synthetic(0.44), SCHEDULE)
    assert figures["swing_mvpp"] == pytest.approx(440.0, abs=0.5)
    assert figures["input_mvpp"] == pytest.approx(270.0, abs=0.5)
    assert figures["lag_deg"] == pytest.approx(15.0, abs=0.2)
    assert figures["output_cm_v"] == pytest.approx(1.554, abs=1e-4)
    assert figures["idd_ma"] == pytest.approx(2.16, abs=1e-3)


def test_half_the_swing_reads_half():
    full = buf_swing.analyse(synthetic(0.44), SCHEDULE)["swing_mvpp"]
    half = buf_swing.analyse(synthetic(0.22), SCHEDULE)["swing_mvpp"]
    assert half == pytest.approx(full / 2, rel=0.01)
    assert half < 300 < full


def test_swapped_output_reads_negative():
    table = synthetic(0.44)
    table["v(out_p)"], table["v(out_n)"] = table["v(out_n)"], table["v(out_p)"]
    figures = buf_swing.analyse(table, SCHEDULE)
    assert figures["swing_mvpp"] == pytest.approx(-440.0, abs=0.5)


def test_smallest_period_in_either_order():
    # only the last five periods are measured, and the smallest is taken wherever it lies
    for scale in ([1.0] * 10 + [1.0, 0.8, 1.0, 0.9, 1.0], [1.0] * 10 + [1.0, 0.9, 1.0, 0.8, 1.0]):
        figures = buf_swing.analyse(synthetic(0.44, scale=scale), SCHEDULE)
        assert figures["swing_mvpp"] == pytest.approx(0.8 * 440.0, abs=1.0)
        assert figures["swing_max_mvpp"] == pytest.approx(440.0, abs=1.0)


def test_early_periods_are_not_measured():
    scale = [0.1] + [1.0] * 14
    assert buf_swing.analyse(synthetic(0.44, scale=scale), SCHEDULE)["swing_mvpp"] == pytest.approx(440.0, abs=0.5)


def test_flat_output_fails():
    with pytest.raises(MeasureError, match="does not move"):
        buf_swing.analyse(synthetic(0.0), SCHEDULE)


def test_short_record_fails():
    table = synthetic()
    keep = table["time"] < 12 * PERIOD
    with pytest.raises(MeasureError, match="ends before"):
        buf_swing.analyse({name: value[keep] for name, value in table.items()}, SCHEDULE)


def test_measure_reads_the_run_folder(tmp_path):
    write(tmp_path, synthetic(0.44, step=2e-12))
    assert buf_swing.measure(tmp_path)["swing_mvpp"] == pytest.approx(440.0, abs=1.0)


def test_missing_record_fails(tmp_path):
    (tmp_path / "schedule.txt").write_text("period 2e-10 periods 15 measured 5\n")
    with pytest.raises(MeasureError, match="missing"):
        buf_swing.measure(tmp_path)


def test_missing_output_column_fails(tmp_path):
    write(tmp_path, synthetic(step=2e-12), ["time", "v(in_p)", "v(in_n)", "v(out_p)", "i(vbuf)"])
    with pytest.raises(MeasureError, match="no column"):
        buf_swing.measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "buf_swing.dat").write_text((CASES / "buf_swing_garbled.dat").read_text())
    (tmp_path / "schedule.txt").write_text("period 2e-10 periods 15 measured 5\n")
    with pytest.raises(MeasureError):
        buf_swing.measure(tmp_path)


def test_garbled_schedule_fails(tmp_path):
    write(tmp_path, synthetic(step=2e-12))
    (tmp_path / "schedule.txt").write_text((CASES / "schedule_garbled.txt").read_text())
    with pytest.raises(MeasureError):
        buf_swing.measure(tmp_path)
