"""Test-mode entry and exit during a rotation: kill edges at the farthest drivers, supply current and recovery."""

import numpy as np

from meas.rotate import circular_mean, phase_of
from meas.waves import MeasureError, crossings, cubic_crossings, main, mean_between, read_table, read_values, wrap180

COLUMNS = ("v(xphase0.src_p)", "v(xphase0.src_n)", "v(out_p)", "v(out_n)", "v(test_en)", "v(xdut.kill_4)",
           "i(vpi)", "i(vbuf)", "i(vana)", "i(vdig)")
SUPPLIES = ("i(vpi)", "i(vbuf)", "i(vana)", "i(vdig)")

# an output edge is correct within this of the held code's phase before entry, the mean of the
# periods before test_en rises
CORRECT_DEG = 1.0
FINAL_PERIODS = 4
# supply current after each test_en edge: its mean over the span in which the kill line, the mission
# rail and the steering gates settle, and the largest mean over one clock period within it
WATCH = 2e-9


def edge_time(time, value, low, high, rising, after):
    """Time from the low to the high level of the first edge of one direction after a moment."""
    first = crossings(time, value - low, rising=rising) if rising else crossings(time, value - high, rising=False)
    last = crossings(time, value - high, rising=True) if rising else crossings(time, value - low, rising=False)
    first, last = first[first > after], last[last > after]
    if len(first) == 0 or len(last) == 0 or last[0] < first[0]:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge after {after * 1e9:.3g} ns")
    return last[0] - first[0], first[0]


def period_mean_current(time, supply, period):
    """Supply current averaged over the clock period that ends at each sample."""
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (supply[1:] + supply[:-1]) / 2)))
    start = np.interp(time - period, time, charge)
    usable = time >= time[0] + period
    return time[usable], (charge[usable] - start[usable]) / period


def edge_phases(time, reference, output, period):
    ref_edges = cubic_crossings(time, reference)
    edges = cubic_crossings(time, output)
    edges = edges[edges > ref_edges[0]]
    return edges, phase_of(edges, ref_edges, period)


def recovery(time, reference, output, period, entry, leave):
    """Time from test_en falling to the first output edge from which every edge has the phase of before."""
    edges, phases = edge_phases(time, reference, output, period)
    before = (edges > entry - FINAL_PERIODS * period) & (edges <= entry)
    after = edges > leave
    if np.count_nonzero(before) < FINAL_PERIODS - 1 or np.count_nonzero(after) < FINAL_PERIODS + 2:
        raise MeasureError("too few output edges before test_en rises or after it falls")
    held = float(circular_mean(phases[before]))
    wrong = np.abs(wrap180(phases[after] - held)) > CORRECT_DEG
    if np.any(wrong[-FINAL_PERIODS:]):
        late = float(circular_mean(phases[after][-FINAL_PERIODS:]))
        raise MeasureError(f"the output returns {wrap180(late - held):+.2f} deg from its phase before test mode")
    first_good = 0 if not np.any(wrong) else int(np.nonzero(wrong)[0][-1]) + 1
    return edges[after][first_good] - leave


def measure_table(table, schedule):
    period, entry, leave = schedule["period"], schedule["entry"], schedule["leave"]
    time = table["time"]
    if not 0 < entry < leave < time[-1] - (FINAL_PERIODS + 4) * period:
        raise MeasureError("the record does not hold test-mode entry, exit and the periods after it")
    dvdd = float(np.max(table["v(test_en)"]))
    kill = table["v(xdut.kill_4)"]
    if dvdd <= 0 or np.max(kill) < 0.5 * dvdd:
        raise MeasureError("the kill line never rises")

    # test_en edges at the pin, then the kill line's own edges
    entered = crossings(time, table["v(test_en)"] - dvdd / 2, rising=True)
    left = crossings(time, table["v(test_en)"] - dvdd / 2, rising=False)
    if len(entered) != 1 or len(left) != 1:
        raise MeasureError("test_en does not rise once and fall once")
    rise, rise_start = edge_time(time, kill, 0.1 * dvdd, 0.9 * dvdd, True, entered[0])
    fall, fall_start = edge_time(time, kill, 0.1 * dvdd, 0.9 * dvdd, False, left[0])

    # supply current after each edge, and one clock period at a time
    supply = -sum(table[column] for column in SUPPLIES)
    ends, current = period_mean_current(time, supply, period)
    around_entry = (ends > entered[0] + period) & (ends <= entered[0] + WATCH)
    around_exit = (ends > left[0] + period) & (ends <= left[0] + WATCH)
    mission = (ends > entered[0] - 2 * period) & (ends <= entered[0])
    if not (np.any(around_entry) and np.any(around_exit) and np.any(mission)):
        raise MeasureError("too few samples around the test_en edges")

    reference = table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"]
    output = table["v(out_p)"] - table["v(out_n)"]
    entry_current = mean_between(time, supply, entered[0], entered[0] + WATCH)
    exit_current = mean_between(time, supply, left[0], left[0] + WATCH)
    return {"kill_edge_ps": 1e12 * max(rise, fall),
            "idd_test_ma": 1e3 * max(entry_current, exit_current),
            "kill_rise_ps": 1e12 * rise,
            "kill_fall_ps": 1e12 * fall,
            "kill_delay_ps": 1e12 * (rise_start - entered[0]),
            "idd_entry_ma": 1e3 * entry_current,
            "idd_exit_ma": 1e3 * exit_current,
            "idd_entry_peak_ma": 1e3 * float(np.max(current[around_entry])),
            "idd_exit_peak_ma": 1e3 * float(np.max(current[around_exit])),
            "idd_mission_ma": 1e3 * float(np.mean(current[mission])),
            "recovery_ns": 1e9 * recovery(time, reference, output, period, entered[0], left[0])}


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("period", "entry", "leave"))
    table = read_table(folder / "testmode.dat", COLUMNS)
    return measure_table(table, schedule)


if __name__ == "__main__":
    main(measure)
