"""Supply order: dvdd current while vdda is held down, then the reference and code 0 once both are up."""

import numpy as np

from meas import startup
from meas.waves import MeasureError, main, read_table, read_values

CURRENT = "i(vdig)"
LINES = [(side, branch) for side in "ab" for branch in range(16)]
GATES = [f"v(xdut.g{side}{branch})" for side, branch in LINES]
DUMMIES = [f"v(xdut.g{side}{branch}_off)" for side, branch in LINES]

# code 0 puts both tails on branch 0
SELECTED = {("a", 0), ("b", 0)}

# a gate line counts as on above 90 % of vdda and off below 10 %
ON_FRACTION = 0.9
OFF_FRACTION = 0.1


def backfeed(table, hold_from, hold_to):
    """Largest current drawn from dvdd between the two moments, in uA."""
    time = table["time"]
    if not (time[0] <= hold_from < hold_to <= time[-1]):
        raise MeasureError(f"the hold {hold_from:g} to {hold_to:g} s is not inside the record")
    held = (time >= hold_from) & (time < hold_to)
    if np.count_nonzero(held) < 2:
        raise MeasureError("fewer than two samples while vdda is held down")
    if np.max(np.abs(table["v(vdda)"][held])) > 0.1:
        raise MeasureError("vdda is not held down during the hold")
    # ngspice gives a source's current into its positive node, so the current drawn is its negative
    return 1e6 * float(np.max(-table[CURRENT][held]))


def code_errors(table):
    """Gate and dummy lines not in code 0's state at the end of the record."""
    supply = table["v(vdda)"][-1]
    errors = 0
    for line, gate, dummy in zip(LINES, GATES, DUMMIES):
        selected = line in SELECTED
        for name, on in ((gate, selected), (dummy, not selected)):
            level = table[name][-1] / supply
            if on and level < ON_FRACTION or not on and level > OFF_FRACTION:
                errors += 1
    return errors


def measure_table(table, hold):
    figures = {"backfeed_ua": backfeed(table, hold["hold_from"], hold["hold_to"]),
               "code_errors": code_errors(table)}
    reference = startup.measure_table(table, startup.settled_final(table))
    figures.update(reference_ua=reference["reference_ua"], reference_err_pct=reference["settle_err_pct"])
    return figures


def measure(folder):
    hold = read_values(folder / "schedule.txt", ("hold_from", "hold_to"))
    table = read_table(folder / "sequencing.dat", ("v(vdda)", CURRENT, startup.REFERENCE, *GATES, *DUMMIES))
    return measure_table(table, hold)


if __name__ == "__main__":
    main(measure)
