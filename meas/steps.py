"""Edge, load-current, overlap and direction figures of the steps bench."""

import numpy as np

from meas.waves import MeasureError, crossings, main, read_table, read_values, wrap180

CODES = 32
CHANGES = 2 * CODES

# share of vdda at which a steering switch conducts
SWITCH_ON = 0.85

GATES = tuple(f"v(xdut.g{side}{branch})" for side in "ab" for branch in range(16))
COLUMNS = ("v(xphase0.src_p)", "v(xphase0.src_n)", "v(out_p)", "v(out_n)", "v(vdda)", "i(vpi)") + GATES


def change_times(first, gap, count=CHANGES):
    return first + gap * np.arange(count)


def change_codes():
    """Code after each change, and whether the change stepped up: 1 to 31 and 0 up, then 31 down to 0."""
    codes = [(i + 1) % CODES for i in range(CODES)] + [CODES - 1 - i for i in range(CODES)]
    return np.array(codes), np.arange(CHANGES) < CODES


def edge_errors(edges, period, start, stop):
    """Missing plus extra edges between start and stop.

    Every crossing, rising or falling, is put in the half-period slot nearest to it, counted from the
    last crossing before start. Each slot must hold exactly one.
    """
    half = period / 2
    before = edges[edges < start]
    if len(before) == 0:
        raise MeasureError(f"no output edge before the change at {start * 1e9:.3f} ns")
    origin = before[-1]
    slots = int(np.floor((stop - origin) / half - 0.5))
    if slots < 1:
        raise MeasureError("a change window is shorter than half a period")
    inside = edges[(edges > origin + half / 2) & (edges <= origin + (slots + 0.5) * half)]
    counts = np.bincount(np.rint((inside - origin) / half).astype(int), minlength=slots + 1)[1:]
    return int(np.sum(np.abs(counts - 1)))


def period_average(time, value, period, step):
    """Moving average over one period, on a uniform grid."""
    grid = np.arange(time[0], time[-1], step)
    resampled = np.interp(grid, time, value)
    charge = np.concatenate(([0.0], np.cumsum((resampled[1:] + resampled[:-1]) / 2 * step)))
    width = int(round(period / step))
    average = np.full(len(grid), np.nan)
    average[width:] = (charge[width:] - charge[:-width]) / period
    return grid, average


def load_dip(grid, average, start, stop):
    """Largest drop of the period-averaged load current below its value just before start, in percent."""
    settled = np.interp(start, grid, average)
    if not np.isfinite(settled) or settled <= 0:
        raise MeasureError(f"no settled load current before {start * 1e9:.3f} ns")
    inside = (grid >= start) & (grid <= stop)
    return float(100 * (settled - np.min(average[inside])) / settled)


def gate_overlap(time, gates, vdda, start, stop):
    """Time from the new switch reaching 0.85 vdda to the old one leaving it, for one change."""
    rises, falls = [], []
    for name, value in gates.items():
        level = SWITCH_ON * vdda
        rises += [(t, name) for t in crossings(time, value - level, rising=True) if start <= t < stop]
        falls += [(t, name) for t in crossings(time, value - level, rising=False) if start <= t < stop]
    if len(rises) != 1 or len(falls) != 1:
        raise MeasureError(f"change at {start * 1e9:.3f} ns: {len(rises)} gates turn on and {len(falls)} turn off, not one each")
    return falls[0][0] - rises[0][0]


def window_phase(rising, falling, reference, period, start, stop):
    """Output phase in degrees over the last two periods before stop, from both edge directions."""
    phases = []
    for edges, shift in ((rising, 0.0), (falling, 180.0)):
        chosen = edges[(edges > (start + stop) / 2) & (edges <= stop)][-2:]
        if len(chosen) != 2 or not 0.5 * period < chosen[1] - chosen[0] < 1.5 * period:
            raise MeasureError(f"change at {start * 1e9:.3f} ns: no two output edges of one direction a period apart at its end")
        index = np.searchsorted(reference, chosen) - 1
        if np.any(index < 0):
            raise MeasureError(f"change at {start * 1e9:.3f} ns: an output edge comes before the first reference edge")
        phases += list((chosen - reference[index]) / period * 360.0 - shift)
    return float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(phases))))) % 360.0)


def direction_gap(phases, codes, upward):
    """Largest difference between a code's phase reached from below and from above, in degrees."""
    gaps = []
    for code in np.unique(codes):
        below = phases[(codes == code) & upward]
        above = phases[(codes == code) & ~upward]
        gaps += [abs(float(wrap180(b - a))) for b in below for a in above]
    if not gaps:
        raise MeasureError("no code is reached both from below and from above")
    return max(gaps)


def measure_table(table, schedule):
    period, first, gap = schedule["period"], schedule["first"], schedule["gap"]
    time = table["time"]
    starts = change_times(first, gap)
    if time[-1] < starts[-1] + gap - period / 100:
        raise MeasureError("the record ends before the last change has settled")
    output = table["v(out_p)"] - table["v(out_n)"]
    rising, falling = crossings(time, output, rising=True), crossings(time, output, rising=False)
    edges = np.sort(np.concatenate((rising, falling)))
    reference = crossings(time, table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"], rising=True)
    grid, average = period_average(time, -table["i(vpi)"], period, period / 200)
    vdda = float(np.median(table["v(vdda)"]))
    gates = {name: table[name] for name in GATES}

    errors, dips, overlaps, phases = 0, [], [], []
    for start in starts:
        stop = start + gap
        errors += edge_errors(edges, period, start, stop)
        dips.append(load_dip(grid, average, start, stop))
        overlaps.append(gate_overlap(time, gates, vdda, start, stop))
        phases.append(window_phase(rising, falling, reference, period, start, stop))
    codes, upward = change_codes()
    return {"edge_errors": errors,
            "load_dip_pct": max(dips),
            "overlap_ps": 1e12 * min(overlaps),
            "direction_gap_deg": direction_gap(np.array(phases), codes, upward)}


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("first", "gap", "period"))
    table = read_table(folder / "steps.dat", COLUMNS)
    return measure_table(table, schedule)


if __name__ == "__main__":
    main(measure)
