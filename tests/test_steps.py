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


def synthetic(overlap=300e-12, glitch=None, drop=None, dip=None, swap=False, offsets=None, drift=None):
    """A steps record in which every change moves one gate pair and the phase steps 11.25 deg with the code.

    offsets adds to each change's final phase, in degrees. drift, a pair of a change and degrees, moves the
    phase once more 900 ps after that change.
    """
    starts = steps.change_times(SCHEDULE["first"], SCHEDULE["gap"])
    time = np.arange(0, starts[-1] + SCHEDULE["gap"] + 1e-12, STEP)
    _, upward = steps.change_codes()
    target = 11.25 * np.cumsum(np.where(upward, 1.0, -1.0))
    if offsets is not None:
        target = target + offsets
    moves = np.diff(np.concatenate(([0.0], target)))
    # each step turns the phase smoothly over 100 ps, 150 ps after the change
    phase = np.sum(moves[None, :] * np.clip((time[:, None] - starts[None, :] - 150e-12) / 100e-12, 0, 1), axis=1)
    if drift is not None:
        change, degrees = drift
        phase = phase + degrees * np.clip((time - starts[change] - 900e-12) / 100e-12, 0, 1)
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
    assert figures["direction_gap_deg"] == pytest.approx(0, abs=0.01)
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


def test_change_codes():
    codes, upward = steps.change_codes()
    assert list(codes[:3]) == [1, 2, 3] and list(codes[29:35]) == [30, 31, 0, 31, 30, 29]
    assert codes[-1] == 0
    assert np.all(upward[:32]) and not np.any(upward[32:])


def test_direction_gap_known_answer():
    # codes reached from below sit 0.3 deg late and from above 0.2 deg early, code 0 across the wrap too
    _, upward = steps.change_codes()
    figures = steps.measure_table(synthetic(offsets=np.where(upward, 0.3, -0.2)), SCHEDULE)
    assert figures["direction_gap_deg"] == pytest.approx(0.5, abs=0.01)
    assert figures["edge_errors"] == 0


def test_direction_gap_sees_a_late_drift():
    # the phase moves once more late in the window of code 23 from above (change 40), or of code 0 from below (change 31)
    assert steps.measure_table(synthetic(drift=(40, 0.7)), SCHEDULE)["direction_gap_deg"] == pytest.approx(0.7, abs=0.01)
    assert steps.measure_table(synthetic(drift=(31, -0.4)), SCHEDULE)["direction_gap_deg"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.8, -1.1), (1.1, -0.8), (-0.8, 1.1), (-1.1, 0.8)])
def test_direction_gap_takes_the_worst_code(first, second):
    # code 7 from below (change 6) and code 20 from above (change 43) disagree, in both orders and signs
    offsets = np.zeros(64)
    offsets[6], offsets[43] = first, second
    figures = steps.measure_table(synthetic(offsets=offsets), SCHEDULE)
    assert figures["direction_gap_deg"] == pytest.approx(1.1, abs=0.01)


def test_direction_gap_pairs_each_code_with_itself():
    phases = np.array([10.0, 20.0, 20.5, 10.0])
    codes = np.array([1, 2, 2, 1])
    upward = np.array([True, True, False, False])
    assert steps.direction_gap(phases, codes, upward) == pytest.approx(0.5)
    assert steps.direction_gap(phases[::-1], codes[::-1], ~upward[::-1]) == pytest.approx(0.5)


def test_direction_gap_needs_both_directions():
    with pytest.raises(MeasureError, match="both"):
        steps.direction_gap(np.array([10.0, 20.0]), np.array([1, 2]), np.array([True, True]))


def test_dead_output_at_a_window_end_fails():
    starts = steps.change_times(SCHEDULE["first"], SCHEDULE["gap"])
    record = synthetic()
    dead = (record["time"] > starts[50] + 400e-12) & (record["time"] < starts[51])
    record["v(out_p)"][dead] = 0.1
    record["v(out_n)"][dead] = -0.1
    with pytest.raises(MeasureError):
        steps.measure_table(record, SCHEDULE)


def test_garbled_record_fails(tmp_path):
    record = synthetic()
    names = ["time", *steps.COLUMNS]
    rows = np.column_stack([record[name] for name in names])[::4]
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 3)
    (tmp_path / "steps.dat").write_text("\n".join(lines) + "\n")
    (tmp_path / "schedule.txt").write_text(f"first {SCHEDULE['first']} gap {SCHEDULE['gap']} period {PERIOD}\n")
    with pytest.raises(MeasureError, match="not a number"):
        steps.measure(tmp_path)
