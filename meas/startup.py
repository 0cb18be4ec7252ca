"""Reference settling after the supply reaches 1.71 V, against its settled value at the end of the record."""

import numpy as np

from meas.waves import MeasureError, crossings, main, mean_between, read_table, sample

REFERENCE = "@n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]"
SUPPLY_READY = 1.71
SETTLE_AFTER = 2e-6
HOLD = 3e-6

# A reference below this is taken as the dead state, whatever it settles to.
MIN_REFERENCE = 10e-6

# The final value is the mean of the record's last microsecond, at least 20 us after vdda reaches
# 1.71 V, and must agree with the mean of the microsecond 10 us earlier. A reference that is dead or
# still moving there has not started up, and counts as 100 % off.
FINAL_SPAN = 1e-6
FINAL_AFTER = 20e-6
FINAL_DRIFT_PCT = 0.01
NOT_STARTED_PCT = 100.0

# printed by benches/seq_cosim.sv when the deck presets the register
PRESET_LINE = "seq_cosim: register preset to ref"


def supply_ready(table):
    """The moment vdda first reaches 1.71 V."""
    ready = crossings(table["time"], table["v(vdda)"] - (SUPPLY_READY - 1e-6), rising=True)
    if len(ready) == 0:
        raise MeasureError("vdda never reaches 1.71 V")
    return ready[0]


def measure_table(table, final):
    reference = final["final"]
    time = table["time"]
    ready = supply_ready(table)
    at = ready + SETTLE_AFTER
    if time[-1] < at + HOLD:
        raise MeasureError("the record ends less than 5 us after vdda reaches 1.71 V")

    figures = {"reference_ua": 1e6 * reference, "ready_us": 1e6 * ready,
               "final_drift_pct": final.get("drift_pct", 0.0)}
    if reference < MIN_REFERENCE or figures["final_drift_pct"] > FINAL_DRIFT_PCT:
        figures.update(settle_err_pct=NOT_STARTED_PCT, settle_worst_us=1e6 * (time[-1] - ready))
        return figures

    # take the worst departure from the settle point to the end of the hold
    watched = (time > at) & (time <= at + HOLD)
    current = np.concatenate((sample(time, table[REFERENCE], [at]), table[REFERENCE][watched]))
    worst = int(np.argmax(np.abs(current - reference)))
    worst_at = at if worst == 0 else time[watched][worst - 1]
    figures.update(settle_err_pct=100 * abs(current[worst] - reference) / reference,
                   settle_worst_us=1e6 * (worst_at - ready))
    return figures


def settled_final(table):
    """The reference's value at the end of the record, and how far it moved over the last 10 us (%)."""
    time = table["time"]
    end = time[-1]
    if end < supply_ready(table) + FINAL_AFTER:
        raise MeasureError("the record ends less than 20 us after vdda reaches 1.71 V, before the final value")
    final = mean_between(time, table[REFERENCE], end - FINAL_SPAN, end)
    earlier = mean_between(time, table[REFERENCE], end - 10e-6 - FINAL_SPAN, end - 10e-6)
    drift = 100 * abs(final - earlier) / max(abs(final), MIN_REFERENCE)
    return {"final": final, "drift_pct": drift}


def check_preset(path):
    """The sequencer's co-simulation says in the run's log that its register started at ref."""
    if not path.is_file() or PRESET_LINE not in path.read_text(errors="replace"):
        raise MeasureError(f"{path} does not show the sequencer's register preset to ref")


def measure(folder):
    check_preset(folder / "run.log")
    table = read_table(folder / "startup.dat", ("v(vdda)", REFERENCE))
    return measure_table(table, settled_final(table))


if __name__ == "__main__":
    main(measure)
