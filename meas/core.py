"""Phase figures of the steered core alone."""

from meas.rotate import CODES, SETTLE_DEG, code_phases, grid_error, phase_figures, windows
from meas.waves import MeasureError, main, read_table, read_values

COLUMNS = ("v(xphase0.src_p)", "v(xphase0.src_n)", "v(pi_p)", "v(pi_n)")


def analyse(table, schedule):
    """Figures of a core record, and each code's phase and error."""
    period, spans = schedule["period"], windows(schedule["first"], schedule["code"])
    time = table["time"]
    if time[-1] < spans[-1][1] - period / 100:
        raise MeasureError("the record ends before the last window")
    reference = table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"]
    output = table["v(pi_p)"] - table["v(pi_n)"]
    phases, settle, _ = code_phases(time, reference, output, period, spans)
    if max(settle) > SETTLE_DEG:
        worst = int(settle.argmax())
        raise MeasureError(f"window {worst} has not settled: its last two periods differ by {settle[worst]:.2f} deg")
    figures = phase_figures(phases)
    figures["settle_deg"] = float(max(settle))
    return figures, list(zip(range(CODES), phases[:CODES], grid_error(phases)))


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("first", "code", "period"))
    table = read_table(folder / "core.dat", COLUMNS)
    figures, codes = analyse(table, schedule)
    print("code  phase_deg  error_deg")
    for code, phase, error in codes:
        print(f"{code:4d}  {phase:9.2f}  {error:+9.2f}")
    return figures


if __name__ == "__main__":
    main(measure)
