import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).parents[1] / "doc" / "input_swing.py"
spec = importlib.util.spec_from_file_location("input_swing", SCRIPT)
input_swing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(input_swing)


def trapezoid(amplitude, edge, period=200e-12, vcm=1.55, step=0.5e-12, stop=3e-9):
    """A clock with straight edges, whose 10 to 90 % time is 0.8 of the edge."""
    time = np.arange(0, stop, step)
    corners = [0, edge, period / 2, period / 2 + edge, period]
    wave = amplitude * np.interp(time % period, corners, [-1, 1, 1, -1, -1])
    return {"time": time, "v(xphase0.src_p)": vcm + wave, "v(xphase0.src_n)": vcm - wave}


@pytest.mark.parametrize("amplitude, edge", [(0.1, 40e-12), (0.0375, 80e-12)])
def test_drawn_input_reads_back_amplitude_and_edge(amplitude, edge):
    swing, rise = input_swing.drawn_input(trapezoid(amplitude, edge))
    assert swing == pytest.approx(2e3 * amplitude, rel=1e-6)
    assert rise == pytest.approx(0.8e12 * edge, rel=1e-3)


def test_margin_stops_at_the_first_failure():
    runs = [{"edge": 40.0, "amplitude": 0.1, "failed": []},
            {"edge": 40.0, "amplitude": 0.075, "failed": ["swing"]},
            {"edge": 40.0, "amplitude": 0.05, "failed": []},
            {"edge": 60.0, "amplitude": 0.1, "failed": ["swing"]}]
    assert input_swing.margin_of(runs, 40.0) == (0.1, runs[1])
    assert input_swing.margin_of(runs, 60.0) == (None, runs[3])


def test_limits_hold_both_bounds():
    assert input_swing.holds({"min": 300}, 300)
    assert not input_swing.holds({"min": 300}, 299.9)
    assert not input_swing.holds({"max": 1}, 1.01)
