"""Differential swing of the buffer at the sampler's input pair."""

import numpy as np

from meas.waves import MeasureError, fundamental, main, mean_between, read_table, read_values

COLUMNS = ("v(in_p)", "v(in_n)", "v(out_p)", "v(out_n)", "i(vbuf)")


def period_swings(time, output, period, start, count):
    """Peak-to-peak of output in each of count whole periods from start."""
    swings = []
    for number in range(count):
        inside = (time >= start + number * period) & (time <= start + (number + 1) * period)
        if np.count_nonzero(inside) < 20:
            raise MeasureError(f"period {number} of the measured ones has too few samples")
        swings.append(np.max(output[inside]) - np.min(output[inside]))
    return np.array(swings)


def lag_deg(time, reference, output, period, start, stop):
    """Lag of output's fundamental behind reference's, -180 to 180 degrees."""
    ratio = fundamental(time, output, start, stop, 1 / period) / fundamental(time, reference, start, stop, 1 / period)
    if not np.isfinite(ratio) or ratio == 0:
        raise MeasureError("the input or the output has no component at the clock frequency")
    return float(-np.degrees(np.angle(ratio)))


def analyse(table, schedule):
    """Smallest differential swing of the measured periods, negative if the output is inverted."""
    period, periods, measured = schedule["period"], schedule["periods"], schedule["measured"]
    if not (period > 0 and measured >= 1 and periods > measured and float(measured).is_integer()):
        raise MeasureError(f"schedule {schedule} has no measured periods")
    time = table["time"]
    stop = periods * period
    start = stop - measured * period
    if time[-1] < stop - period / 100:
        raise MeasureError("the record ends before the measured periods")
    stop = min(stop, time[-1])

    source = table["v(in_p)"] - table["v(in_n)"]
    output = table["v(out_p)"] - table["v(out_n)"]
    swings = period_swings(time, output, period, start, int(measured))
    if np.min(swings) <= 0:
        raise MeasureError("the output does not move")

    # The buffer does not invert, so an output that lags its input by more than a quarter
    # period reads as an inverted one and its swing is printed negative.
    lag = lag_deg(time, source, output, period, start, stop)
    sign = 1.0 if abs(lag) < 90.0 else -1.0
    return {"swing_mvpp": sign * 1e3 * float(np.min(swings)),
            "swing_max_mvpp": 1e3 * float(np.max(swings)),
            "input_mvpp": 1e3 * float(np.min(period_swings(time, source, period, start, int(measured)))),
            "lag_deg": lag,
            "output_cm_v": mean_between(time, (table["v(out_p)"] + table["v(out_n)"]) / 2, start, stop),
            "idd_ma": -1e3 * mean_between(time, table["i(vbuf)"], start, stop)}


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("period", "periods", "measured"))
    table = read_table(folder / "buf_swing.dat", COLUMNS)
    return analyse(table, schedule)


if __name__ == "__main__":
    main(measure)
