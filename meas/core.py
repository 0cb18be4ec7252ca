"""Phase figures of the steered core alone."""

from meas.rotate import CODES, grid_error, phase_figures, settled_phases
from meas.waves import main, read_table, read_values

COLUMNS = ("v(xphase0.src_p)", "v(xphase0.src_n)", "v(pi_p)", "v(pi_n)")


def analyse(table, schedule):
    """Figures of a core record, and each code's phase and error."""
    phases, settle, _ = settled_phases(table, schedule, "v(pi_p)", "v(pi_n)")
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
