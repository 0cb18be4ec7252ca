"""Phase, swing and supply figures of the rotate bench."""

import numpy as np

from meas.waves import MeasureError, cubic_crossings, main, mean_between, read_table, read_values, wrap180

STEP_DEG = 11.25
CODES = 32

# last two periods of a window must agree this closely
SETTLE_DEG = 0.5

COLUMNS = ("v(xphase0.src_p)", "v(xphase0.src_n)", "v(ph_p0)", "v(ph_n0)", "v(xdut.pi_p)", "v(xdut.pi_n)",
           "v(out_p)", "v(out_n)", "v(sampler_p)", "v(sampler_n)", "v(vddbuf)",
           "i(vpi)", "i(vbuf)", "i(vana)", "i(vdig)")


def windows(first, code, count=CODES + 1):
    """Start and end of each code's window: code 0 first, then 1 to 31, then 0 again."""
    return [(0.0 if c == 0 else first + (c - 1) * code, first + c * code) for c in range(count)]


def phase_of(edges, reference, period):
    """Phase in degrees of each edge after the reference edge before it."""
    index = np.searchsorted(reference, edges) - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before the first reference edge")
    return (edges - reference[index]) / period * 360.0 % 360.0


def circular_mean(degrees, axis=None):
    return np.degrees(np.angle(np.mean(np.exp(1j * np.radians(degrees)), axis=axis))) % 360.0


def code_phases(time, reference, output, period, spans):
    """Phase of each window's last two periods, how far the two periods disagree, and the duty cycle.

    Each period's phase is the mean of its rising edge and its falling edge less 180 degrees, so a
    duty-cycle error does not move it. The falling edge's lead or lag on that half-period gives the
    duty cycle in percent.
    """
    ref_edges = cubic_crossings(time, reference)
    rising = cubic_crossings(time, output, rising=True)
    falling = cubic_crossings(time, output, rising=False)
    phases, settle, duty = [], [], []
    for number, (start, stop) in enumerate(spans):
        late = []
        for edges, shift in ((rising, 0.0), (falling, 180.0)):
            chosen = edges[(edges > (start + stop) / 2) & (edges <= stop)][-2:]
            if len(chosen) != 2 or not 0.5 * period < chosen[1] - chosen[0] < 1.5 * period:
                raise MeasureError(f"window {number}: no two output edges of one direction a period apart at its end")
            late.append(phase_of(chosen, ref_edges, period) - shift)
        per_period = circular_mean(np.array(late), axis=0)
        gap = float(wrap180(per_period[1] - per_period[0]))
        phases.append(float(per_period[0] + gap / 2) % 360.0)
        settle.append(abs(gap))
        high_excess = circular_mean(wrap180(late[1] - late[0]))
        duty.append(50.0 + float(wrap180(high_excess)) / 360.0 * 100.0)
    return np.array(phases), np.array(settle), np.array(duty)


def grid_error(phases):
    """Each code's error from the 11.25 degree grid, common offset removed."""
    raw = wrap180(phases[:CODES] - STEP_DEG * np.arange(CODES))
    return wrap180(raw - circular_mean(raw))


def phase_figures(phases):
    """Rotation, error from the grid, and native-to-midpoint split."""
    if len(phases) != CODES + 1:
        raise MeasureError(f"{len(phases)} windows, not {CODES + 1}")
    steps = wrap180(np.diff(phases))
    codes_ok = int(np.sum((steps >= STEP_DEG / 2) & (steps <= 1.5 * STEP_DEG)))
    error = grid_error(phases)
    return {"codes_ok": codes_ok,
            "max_error_deg": float(np.max(np.abs(error))),
            "split_deg": float(np.mean(error[1::2]) - np.mean(error[0::2])),
            "min_step_deg": float(np.min(steps)),
            "max_step_deg": float(np.max(steps))}


def code_swings(time, output, period, spans):
    swings = []
    for start, stop in spans[:CODES]:
        inside = (time > stop - 2 * period) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasureError("too few samples in a window to measure swing")
        swings.append(np.max(output[inside]) - np.min(output[inside]))
    return np.array(swings)


def swing_figures(swings):
    """Smallest differential swing over the codes and the spread from largest to smallest."""
    if np.min(swings) <= 0:
        raise MeasureError("an output does not move")
    return {"swing_min_mvpp": float(1e3 * np.min(swings)),
            "swing_spread_db": float(20 * np.log10(np.max(swings) / np.min(swings)))}


def settled_phases(table, schedule, positive, negative):
    """Each window's phase, settling and duty cycle of the output positive - negative.

    A window whose last two periods disagree by more than SETTLE_DEG fails the measurement.
    """
    period, spans = schedule["period"], windows(schedule["first"], schedule["code"])
    time = table["time"]
    if time[-1] < spans[-1][1] - period / 100:
        raise MeasureError("the record ends before the last window")
    reference = table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"]
    output = table[positive] - table[negative]
    phases, settle, duty = code_phases(time, reference, output, period, spans)
    if np.max(settle) > SETTLE_DEG:
        worst = int(np.argmax(settle))
        raise MeasureError(f"window {worst} has not settled: its last two periods differ by {settle[worst]:.2f} deg")
    return phases, settle, duty


def analyse(table, schedule):
    """Figures of a rotate record, and each code's phase, error and swing."""
    period, spans = schedule["period"], windows(schedule["first"], schedule["code"])
    time = table["time"]
    phases, settle, duty = settled_phases(table, schedule, "v(out_p)", "v(out_n)")
    output = table["v(out_p)"] - table["v(out_n)"]
    figures = phase_figures(phases)
    swings = code_swings(time, output, period, spans)
    figures.update(swing_figures(swings))
    figures["duty_error_pct"] = float(np.max(np.abs(duty[:CODES] - 50.0)))
    codes = list(zip(range(CODES), phases[:CODES], grid_error(phases), swings, duty[:CODES]))

    start, stop = spans[1][0], spans[-1][1]
    supply = -(table["i(vpi)"] + table["i(vbuf)"] + table["i(vana)"] + table["i(vdig)"])
    figures["idd_ma"] = 1e3 * mean_between(time, supply, start, stop)
    for name, column in (("idd_pi_ma", "i(vpi)"), ("idd_buf_ma", "i(vbuf)"), ("idd_bias_ma", "i(vana)"),
                         ("idd_logic_ma", "i(vdig)")):
        figures[name] = -1e3 * mean_between(time, table[column], start, stop)

    late = time >= start
    pi_p, pi_n = table["v(xdut.pi_p)"][late], table["v(xdut.pi_n)"][late]
    out_p, out_n = table["v(out_p)"][late], table["v(out_n)"][late]
    base_high = max(np.max(table["v(ph_p0)"][late]), np.max(table["v(ph_n0)"][late]))
    vbc = {"vbc_pi_mv": base_high - min(np.min(pi_p), np.min(pi_n)),
           "vbc_buf_mv": max(np.max(pi_p - out_n), np.max(pi_n - out_p)),
           "vbc_sampler_mv": max(np.max(out_p - table["v(sampler_n)"][late]),
                                 np.max(out_n - table["v(sampler_p)"][late]))}
    figures["vbc_max_mv"] = 1e3 * max(vbc.values())
    figures.update({name: 1e3 * value for name, value in vbc.items()})
    common = (table["v(out_p)"] + table["v(out_n)"]) / 2
    figures["cm_below_vdd_mv"] = 1e3 * (mean_between(time, table["v(vddbuf)"], start, stop)
                                        - mean_between(time, common, start, stop))
    figures["settle_deg"] = float(np.max(settle))
    return figures, codes


def measure_table(table, schedule):
    return analyse(table, schedule)[0]


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("first", "code", "period"))
    table = read_table(folder / "rotate.dat", COLUMNS)
    figures, codes = analyse(table, schedule)
    print("code  phase_deg  error_deg  swing_mVpp  duty_pct")
    for code, phase, error, swing, duty in codes:
        print(f"{code:4d}  {phase:9.2f}  {error:+9.2f}  {1e3 * swing:10.1f}  {duty:8.2f}")
    return figures


if __name__ == "__main__":
    main(measure)
