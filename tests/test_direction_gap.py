import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.waves import MeasureError

SCRIPT = Path(__file__).parents[1] / "doc" / "direction_gap.py"
spec = importlib.util.spec_from_file_location("direction_gap", SCRIPT)
direction_gap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(direction_gap)

PERIOD = 200e-12


def clocks(phases_deg, start=1e-9, step=0.25e-12):
    """Reference sine and an output whose phase steps to phases_deg[k] in the k-th period after start."""
    time = np.arange(0, start + (len(phases_deg) + 2) * PERIOD, step)
    index = np.clip(np.floor((time - start) / PERIOD).astype(int), 0, len(phases_deg) - 1)
    lag = np.where(time < start, phases_deg[0], np.array(phases_deg)[index])
    reference = np.sin(2 * np.pi * time / PERIOD)
    output = np.sin(2 * np.pi * time / PERIOD - np.radians(lag))
    return time, output, reference


def test_known_phase_in_every_period():
    wanted = [40.0, 45.0, 50.0, 55.0, 60.0, 60.0, 60.0]
    time, output, reference = clocks(wanted)
    edges = direction_gap.crossings(time, reference, rising=True)
    found = direction_gap.period_phases(time, output, edges, PERIOD, 1e-9)
    assert found == pytest.approx(wanted, abs=0.05)


def test_gap_sign_follows_the_direction():
    changes = {name: {"phase": [10.0] * 7} for name in direction_gap.CHANGES}
    changes["5 from below"]["phase"] = [12.0] * 7
    changes["29 from above"]["phase"] = [13.0] * 7
    found = direction_gap.gaps(changes)
    assert found["5"] == pytest.approx([2.0] * 7)
    assert found["29"] == pytest.approx([-3.0] * 7)


def test_change_times_follow_the_deck():
    schedule = {"first": 2e-9, "window": 1.4e-9, "jump": 3e-9}
    assert direction_gap.change_time(schedule, 1) == pytest.approx(2e-9)
    assert direction_gap.change_time(schedule, 5) == pytest.approx(7.6e-9)
    assert direction_gap.change_time(schedule, 6) == pytest.approx(10.6e-9)
    assert direction_gap.change_time(schedule, 9) == pytest.approx(14.8e-9)


def test_missing_output_edges_fail():
    time, output, reference = clocks([40.0] * 7)
    edges = direction_gap.crossings(time, reference, rising=True)
    with pytest.raises(MeasureError, match="no output edge"):
        direction_gap.period_phases(time, np.zeros_like(output), edges, PERIOD, 1e-9)


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        direction_gap.record(tmp_path)
    (tmp_path / "schedule.txt").write_text("first 2e-9 window 1.4e-9 jump 3e-9 period 2e-10\n")
    (tmp_path / "direction.dat").write_text("time v(out_p)\n0 1\n1e-12 oops\n2e-12 1\n")
    with pytest.raises(MeasureError):
        direction_gap.record(tmp_path)
