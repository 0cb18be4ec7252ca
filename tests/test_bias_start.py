import numpy as np
import pytest

from meas import bias_start, startup
from meas.waves import MeasureError

VDD = 1.8
STOP = 100e-6 * 1.71 / VDD + 20e-6
TIME = np.linspace(0, STOP, 230001)


def copy(ramp, settle, final=100e-6, start=0.0):
    """Supply ramping from 0 over ramp; the reference settles exponentially from start."""
    supply = np.minimum(TIME / ramp, 1) * VDD
    return supply, final * (1 - np.exp(-np.clip(TIME - start, 0, None) / settle))


def record(fast=(0.1e-6, 100e-6), slow=(0.1e-6, 100e-6), slow_start=0.0):
    """Both copies, each given as (time constant, final value); the slow one may start late."""
    table = {"time": TIME}
    for (name, ramp_us), (settle, final), start in zip(bias_start.RAMPS, (fast, slow), (0.0, slow_start)):
        supply, bus = bias_start.columns(name)
        table[supply], table[bus] = copy(ramp_us * 1e-6, settle, final, start)
    return table


def write(folder, table):
    names = ["time", *(column for name, _ in bias_start.RAMPS for column in bias_start.columns(name))]
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{table[name][i]:.10e}" for name in names) for i in range(0, len(TIME), 10)]
    (folder / "bias_start.dat").write_text("\n".join(lines) + "\n")


def test_known_settling_on_both_ramps():
    # fast: ready at 0.95 us, read at 2.95 us with a 1 us time constant
    # slow: ready at 95 us, read at 97 us, 4 us into a 1 us time constant
    figures = bias_start.measure_table(record(fast=(1e-6, 100e-6), slow=(1e-6, 100e-6), slow_start=93e-6))
    assert figures["fast_err_pct"] == pytest.approx(100 * np.exp(-2.95), rel=1e-3)
    assert figures["slow_err_pct"] == pytest.approx(100 * np.exp(-4), rel=1e-3)
    assert figures["settle_err_pct"] == pytest.approx(100 * np.exp(-2.95), rel=1e-3)
    assert figures["worst_ramp_us"] == 1
    assert figures["fast_ready_us"] == pytest.approx(0.95, abs=1e-3)
    assert figures["slow_ready_us"] == pytest.approx(95, abs=1e-3)


def test_settled_reference_passes():
    figures = bias_start.measure_table(record())
    assert figures["settle_err_pct"] < 1e-3
    assert figures["fast_reference_ua"] == pytest.approx(100, rel=1e-6)


def test_reference_at_half_its_final_value():
    table = record()
    _, bus = bias_start.columns("slow")
    late = (TIME > 95e-6 + 1.5e-6) & (TIME < 95e-6 + 2.5e-6)
    table[bus] = np.where(late, 50e-6, table[bus])
    figures = bias_start.measure_table(table)
    assert figures["slow_err_pct"] == pytest.approx(50, rel=1e-6)
    assert figures["settle_err_pct"] == pytest.approx(50, rel=1e-6)
    assert figures["worst_ramp_us"] == 100


@pytest.mark.parametrize("fast_worse", [True, False])
def test_worse_ramp_in_either_order(fast_worse):
    # 3 % and 1 % short 2 us after each supply reaches 1.71 V, the slow copy settling from 93 us
    slow_settle, fast_settle = 4e-6 / -np.log(0.01), 2.95e-6 / -np.log(0.03)
    if not fast_worse:
        slow_settle, fast_settle = 4e-6 / -np.log(0.03), 2.95e-6 / -np.log(0.01)
    table = record(fast=(fast_settle, 100e-6), slow=(slow_settle, 100e-6), slow_start=93e-6)
    figures = bias_start.measure_table(table)
    assert figures["settle_err_pct"] == pytest.approx(3.0, rel=1e-3)
    assert figures["worst_ramp_us"] == (1 if fast_worse else 100)


@pytest.mark.parametrize("dead", ["fast", "slow"])
def test_reference_under_10_ua_counts_as_not_started(dead):
    sizes = {"fast": (0.1e-6, 100e-6), "slow": (0.1e-6, 100e-6)}
    sizes[dead] = (0.1e-6, 9e-6)
    figures = bias_start.measure_table(record(**sizes))
    assert figures[f"{dead}_err_pct"] == startup.NOT_STARTED_PCT
    assert figures["settle_err_pct"] == startup.NOT_STARTED_PCT


def test_current_of_the_wrong_sign_counts_as_not_started():
    table = record()
    _, bus = bias_start.columns("fast")
    table[bus] = -table[bus]
    assert bias_start.measure_table(table)["settle_err_pct"] == startup.NOT_STARTED_PCT


def test_swapped_copies_fail():
    table = record()
    fast, slow = bias_start.columns("fast"), bias_start.columns("slow")
    for a, b in zip(fast, slow):
        table[a], table[b] = table[b], table[a]
    with pytest.raises(MeasureError, match="no earlier"):
        bias_start.measure_table(table)


def test_record_from_file(tmp_path):
    write(tmp_path, record(fast=(1e-6, 100e-6)))
    figures = bias_start.measure(tmp_path)
    assert figures["fast_err_pct"] == pytest.approx(100 * np.exp(-2.95), rel=1e-3)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bias_start.measure(tmp_path)


def test_garbled_record_fails(tmp_path):
    write(tmp_path, record())
    lines = (tmp_path / "bias_start.dat").read_text().splitlines()
    lines[500] = lines[500].rsplit(" ", 1)[0] + " nan(ind)"
    (tmp_path / "bias_start.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        bias_start.measure(tmp_path)


def test_record_without_the_slow_copy_fails(tmp_path):
    table = record()
    write(tmp_path, table)
    text = (tmp_path / "bias_start.dat").read_text().replace("i(vtbus_slow)", "i(vtbus_other)")
    (tmp_path / "bias_start.dat").write_text(text)
    with pytest.raises(MeasureError, match="i\\(vtbus_slow\\)"):
        bias_start.measure(tmp_path)
