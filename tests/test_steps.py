import numpy as np
import pytest

from meas import steps
from meas.waves import MeasureError

PERIOD = 200e-12
SCHEDULE = {"first": 2e-9, "gap": 7 * PERIOD + PERIOD / 16, "period": PERIOD}
STEP = 0.5e-12


def gate(time, on, off, vdda=1.8, edge=80e-12):
    """A gate that rises at on and falls at off, each over edge."""
    rise = np.clip((time - on) / edge, 0, 1)
    fall = np.clip((time - off) / edge, 0, 1)
    return vdda * (rise - fall)


def synthetic(overlap=300e-12, glitch=None, drop=None, dip=None, swap=False):
    """A steps record in which every change moves one gate pair and the phase steps 11.25 deg."""
    starts = steps.change_times(SCHEDULE["first"], SCHEDULE["gap"])
    time = np.arange(0, starts[-1] + SCHEDULE["gap"] + 1e-12, STEP)
    # each step turns the phase smoothly over 100 ps, 150 ps after the change
    phase = 11.25 * np.sum(np.clip((time[:, None] - starts[None, :] - 150e-12) / 100e-12, 0, 1), axis=1)
    output = 0.2 * np.sin(2 * np.pi * (time / PERIOD - phase / 360))
    if glitch is not None:
        near = np.abs(time - glitch) < 5e-12
        output[near] = -np.sign(output[near]) * 0.05
    if drop is not None:
        output[(time > drop) & (time < drop + PERIOD)] = 0.1
    load = np.full_like(time, 2.05e-3)
    if dip is not None:
        load[(time > dip) & (time < dip + 50e-12)] = 1.05e-3
    table = {"time": time, "v(xphase0.src_p)": np.sin(2 * np.pi * time / PERIOD), "v(xphase0.src_n)": np.zeros_like(time),
             "v(out_p)": output / 2, "v(out_n)": -output / 2, "v(vdda)": np.full_like(time, 1.8), "i(vpi)": -load}
    for name in steps.GATES:
        table[name] = np.zeros_like(time)
    # gates a0 and a1 take turns, so each change raises one and drops the other
    on_a0 = np.concatenate(([0.0], starts[1::2]))
    for index, start in enumerate(starts):
        new, old = ("v(xdut.ga1)", "v(xdut.ga0)") if index % 2 == 0 else ("v(xdut.ga0)", "v(xdut.ga1)")
        if swap:
            new, old = old, new
        next_start = starts[index + 1] if index + 1 < len(starts) else time[-1] + 1e-9
        table[new] = table[new] + gate(time, start + 100e-12, next_start + 100e-12 + overlap)
    if not swap:
        table["v(xdut.ga0)"] = table["v(xdut.ga0)"] + gate(time, -1e-9, starts[0] + 100e-12 + overlap)
    table["v(xdut.ga0)"] = np.clip(table["v(xdut.ga0)"], 0, 1.8)
    table["v(xdut.ga1)"] = np.clip(table["v(xdut.ga1)"], 0, 1.8)
    return table


def test_clean_steps():
    figures = steps.measure_table(synthetic(), SCHEDULE)
    assert figures["edge_errors"] == 0
    assert figures["load_dip_pct"] == pytest.approx(0, abs=1e-6)
    # the rise reaches 0.85 vdda 68 ps into its 80 ps edge, the fall leaves it 12 ps into its own
    assert figures["overlap_ps"] == pytest.approx(300 - 68 + 12, abs=1)


def test_glitch_counts_two_extra_edges():
    starts = steps.change_times(SCHEDULE["first"], SCHEDULE["gap"])
    time = starts[10] + 200e-12
    record = synthetic()
    clean = record["v(out_p)"] - record["v(out_n)"]
    # place the glitch where the output is well away from zero
    grid = record["time"]
    candidates = grid[(grid > time) & (grid < time + PERIOD) & (np.abs(clean) > 0.15)]
    figures = steps.measure_table(synthetic(glitch=candidates[0]), SCHEDULE)
    assert figures["edge_errors"] == 2


def test_flat_period_counts_missing_edges():
    starts = steps.change_times(SCHEDULE["first"], SCHEDULE["gap"])
    figures = steps.measure_table(synthetic(drop=starts[20] + 300e-12), SCHEDULE)
    assert figures["edge_errors"] == 2


def test_load_dip():
    starts = steps.change_times(SCHEDULE["first"], SCHEDULE["gap"])
    figures = steps.measure_table(synthetic(dip=starts[5] + 200e-12), SCHEDULE)
    # half the current for a quarter of a period
    assert figures["load_dip_pct"] == pytest.approx(100 * 0.25 * 1.0 / 2.05, rel=0.03)


def test_late_turn_on_gives_negative_overlap():
    figures = steps.measure_table(synthetic(overlap=-50e-12), SCHEDULE)
    assert figures["overlap_ps"] == pytest.approx(-50 - 68 + 12, abs=1)


def test_edge_errors_slot_counting():
    period = PERIOD
    edges = np.arange(0, 20) * period / 2 + 1e-12
    assert steps.edge_errors(edges, period, 2.05e-10, 1.2e-9) == 0
    extra = np.sort(np.concatenate((edges, [edges[6] + 10e-12, edges[6] + 20e-12])))
    assert steps.edge_errors(extra, period, 2.05e-10, 1.2e-9) == 2
    missing = np.delete(edges, [7, 8])
    assert steps.edge_errors(missing, period, 2.05e-10, 1.2e-9) == 2


def test_no_edge_before_a_change_fails():
    with pytest.raises(MeasureError):
        steps.edge_errors(np.array([5e-10]), PERIOD, 1e-10, 1e-9)


def test_two_gates_rising_at_once_fails():
    record = synthetic()
    record["v(xdut.gb3)"] = gate(record["time"], SCHEDULE["first"] + 100e-12, 1.0)
    with pytest.raises(MeasureError, match="turn on"):
        steps.measure_table(record, SCHEDULE)


def test_missing_run_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        steps.measure(tmp_path)
