"""Test-bus readings against each branch's own mission current."""

import numpy as np

from meas.waves import MeasureError, main, mean_between, read_table, read_values

REFERENCE = "@n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]"
BUFFER = "@n.xdut.xbuf.xtail.nsg13_hv_nmos[ids]"

# In mission mode tail A runs alone in branch 0 and tail B alone in branch 1. Branch 5 is idle, so its
# devices carry only the keep-alive that every emitter node also draws.
TAIL_A_BRANCH, TAIL_B_BRANCH, IDLE_BRANCH = 0, 1, 5


def branch_columns(branch):
    """Collector and base current vectors of the eight npn13G2 instances of one branch."""
    return tuple(f"@q.xdut.xcore.xq{branch}_{side}{index}.qnpn13g2[{terminal}]"
                 for side in "pn" for index in range(4) for terminal in ("ic", "ib"))


COLUMNS = ("i(vtbus)", REFERENCE, BUFFER) + tuple(
    column for branch in (TAIL_A_BRANCH, TAIL_B_BRANCH, IDLE_BRANCH) for column in branch_columns(branch))

# branch and the step that puts it on the bus, with the sign of the bus current
STEPS = (("ref", 1, +1), ("tail_a", 2, -1), ("tail_b", 3, -1), ("buf", 4, -1))

# readings average the last microsecond of a step
SETTLED = 1e-6


def step_mean(time, value, step, index):
    stop = (index + 1) * step
    return mean_between(time, value, stop - SETTLED, stop - 1e-9)


def branch_current(table, branch):
    """Emitter current of a branch, the sum of its devices' collector and base currents."""
    return np.sum([table[column] for column in branch_columns(branch)], axis=0)


def mission_currents(table):
    """Each branch's own current in mission mode, as a waveform."""
    keep_alive = branch_current(table, IDLE_BRANCH)
    return {"ref": table[REFERENCE],
            "tail_a": branch_current(table, TAIL_A_BRANCH) - keep_alive,
            "tail_b": branch_current(table, TAIL_B_BRANCH) - keep_alive,
            "buf": table[BUFFER]}


def measure_table(table, schedule):
    step = schedule["step"]
    time = table["time"]
    if time[-1] < 6 * step - step / 100:
        raise MeasureError("the record ends before the last step")
    currents = mission_currents(table)
    figures, errors = {}, []
    for name, index, sign in STEPS:
        mission = step_mean(time, currents[name], step, 0)
        reading = sign * step_mean(time, table["i(vtbus)"], step, index)
        if mission <= 0:
            raise MeasureError(f"{name} carries no current in mission mode")
        if reading <= 0:
            raise MeasureError(f"{name} reads {reading * 1e6:.3g} uA on the bus, of the wrong sign or none")
        error = 100 * abs(reading - mission) / mission
        figures[f"{name}_error_pct"] = error
        errors.append(error)
        figures[f"{name}_mission_ua"] = 1e6 * mission
    figures["max_error_pct"] = max(errors)
    return figures


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("step",))
    table = read_table(folder / "testbus.dat", COLUMNS)
    return measure_table(table, schedule)


if __name__ == "__main__":
    main(measure)
