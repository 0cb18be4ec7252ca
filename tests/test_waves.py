from pathlib import Path

import numpy as np
import pytest

from meas.waves import MeasureError, crossings, cubic_crossings, mean_between, read_table, read_values, wrap180

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_crossings_find_rising_and_falling_edges():
    time = np.linspace(0, 1e-9, 10001)
    value = np.sin(2 * np.pi * time / 200e-12)
    rising = crossings(time, value, rising=True)
    falling = crossings(time, value, rising=False)
    assert np.allclose(rising, [200e-12, 400e-12, 600e-12, 800e-12], atol=1e-15)
    assert np.allclose(falling, [100e-12, 300e-12, 500e-12, 700e-12, 900e-12], atol=1e-15)


def clock_edges(step, offset):
    """A 5 GHz clock with 32 ps tanh edges sampled every step, and its true crossing times."""
    period = 200e-12
    time = np.arange(0, 1.95e-9, step) + offset
    value = np.tanh(2.19 * np.sin(2 * np.pi * time / period))
    rising = np.arange(1, 11) * period
    falling = rising - period / 2
    inside = lambda edges: edges[(edges > time[0]) & (edges < time[-1])]
    return time, value, inside(rising), inside(falling)


@pytest.mark.parametrize("offset", [0.0, 1.3e-12, 3.7e-12])
def test_cubic_crossings_on_a_coarse_grid(offset):
    time, value, rising, falling = clock_edges(5e-12, offset)
    up = cubic_crossings(time, value, rising=True)
    down = cubic_crossings(time, value, rising=False)
    assert len(up) == len(rising) and len(down) == len(falling)
    assert np.allclose(up, rising, atol=5e-15, rtol=0)
    assert np.allclose(down, falling, atol=5e-15, rtol=0)


def test_straight_line_is_coarser_than_the_cubic():
    time, value, rising, _ = clock_edges(5e-12, 1.3e-12)
    linear_error = np.max(np.abs(crossings(time, value) - rising))
    cubic_error = np.max(np.abs(cubic_crossings(time, value) - rising))
    assert linear_error > 15e-15
    assert cubic_error < 5e-15


def test_cubic_crossing_at_a_level_and_at_the_record_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = time ** 3
    # the crossing of 8 lies in the last interval, where no cubic fits, so the line is used
    assert cubic_crossings(time, value, level=8.0)[0] == pytest.approx(2.0, abs=1e-12)
    assert cubic_crossings(time, value, level=1.5)[0] == pytest.approx(1.5 ** (1 / 3), abs=1e-9)


def test_crossings_at_a_level():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0])
    assert crossings(time, value - 1.5)[0] == pytest.approx(1.5)


def test_mean_is_weighted_by_time():
    time = np.array([0.0, 1.0, 1.1, 3.0])
    value = np.array([1.0, 1.0, 3.0, 3.0])
    assert mean_between(time, value, 0.0, 3.0) == pytest.approx((1.0 + 0.2 + 1.9 * 3) / 3, rel=1e-9)


def test_mean_outside_the_record_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError):
        mean_between(time, time, 0.5, 2.0)


def test_wrap():
    assert wrap180(190) == pytest.approx(-170)
    assert wrap180(-181) == pytest.approx(179)


def test_table_round_trip(tmp_path):
    write_table(tmp_path / "a.dat", {"time": np.array([0.0, 1.0, 2.0]), "v(x)": np.array([3.0, 4.0, 5.0])})
    table = read_table(tmp_path / "a.dat", ("v(x)",))
    assert list(table["v(x)"]) == [3.0, 4.0, 5.0]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_table(tmp_path / "none.dat")


def test_garbled_table_fails():
    with pytest.raises(MeasureError, match="values under"):
        read_table(CASES / "rotate_garbled.dat")


def test_short_row_fails():
    with pytest.raises(MeasureError):
        read_table(CASES / "rotate_short_row.dat")


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "a.dat", {"time": np.array([0.0, 1.0, 2.0]), "v(x)": np.array([3.0, 4.0, 5.0])})
    with pytest.raises(MeasureError, match="no column v"):
        read_table(tmp_path / "a.dat", ("v(y)",))


def test_time_going_back_fails(tmp_path):
    write_table(tmp_path / "a.dat", {"time": np.array([0.0, 2.0, 1.0]), "v(x)": np.array([3.0, 4.0, 5.0])})
    with pytest.raises(MeasureError, match="time"):
        read_table(tmp_path / "a.dat")


def test_not_a_number_fails(tmp_path):
    (tmp_path / "a.dat").write_text("time v(x)\n0 1\n1 nan\n2 3\n")
    with pytest.raises(MeasureError, match="finite"):
        read_table(tmp_path / "a.dat")


def test_values_garbled_fail():
    with pytest.raises(MeasureError, match="pair"):
        read_values(CASES / "schedule_garbled.txt")
    with pytest.raises(MeasureError, match="not a number"):
        read_values(CASES / "schedule_word.txt")


def test_values_missing_name_fails(tmp_path):
    (tmp_path / "s.txt").write_text("first 2E-09\n")
    with pytest.raises(MeasureError, match="no value for code"):
        read_values(tmp_path / "s.txt", ("first", "code"))
