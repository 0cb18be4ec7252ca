"""Reference settling after the supply reaches 1.71 V, against the conducting operating point."""

import numpy as np

from meas.waves import MeasureError, crossings, main, read_table, read_values, sample

REFERENCE = "@n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]"
SUPPLY_READY = 1.71
SETTLE_AFTER = 2e-6
HOLD = 3e-6

# A reference below this is taken as the dead state, whatever it settles to.
MIN_REFERENCE = 10e-6


def measure_table(table, final):
    reference = final["final"]
    if reference < MIN_REFERENCE:
        raise MeasureError(f"the operating point carries {reference * 1e6:.3g} uA: not the conducting state")
    time = table["time"]
    ready = crossings(time, table["v(vdda)"] - (SUPPLY_READY - 1e-6), rising=True)
    if len(ready) == 0:
        raise MeasureError("vdda never reaches 1.71 V")
    at = ready[0] + SETTLE_AFTER
    if time[-1] < at + HOLD:
        raise MeasureError("the record ends less than 5 us after vdda reaches 1.71 V")

    # take the worst departure from the settle point to the end
    current = np.concatenate((sample(time, table[REFERENCE], [at]), table[REFERENCE][time > at]))
    worst = int(np.argmax(np.abs(current - reference)))
    worst_at = at if worst == 0 else time[time > at][worst - 1]
    return {"settle_err_pct": 100 * abs(current[worst] - reference) / reference,
            "settle_worst_us": 1e6 * (worst_at - ready[0]),
            "reference_ua": 1e6 * reference,
            "ready_us": 1e6 * ready[0]}


def measure(folder):
    final = read_values(folder / "final.txt", ("final", "ramp"))
    table = read_table(folder / "startup.dat", ("v(vdda)", REFERENCE))
    return measure_table(table, final)


if __name__ == "__main__":
    main(measure)
