"""Test-bus readings against each branch's own mission current."""

import numpy as np

from meas.waves import MeasureError, main, mean_between, read_table, read_values

REFERENCE = "@n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]"
TAIL_A = "@n.xdut.xcore.xtail_a.nsg13_hv_nmos[ids]"
TAIL_B = "@n.xdut.xcore.xtail_b.nsg13_hv_nmos[ids]"
BUFFER = "@n.xdut.xbuf.xtail.nsg13_hv_nmos[ids]"
COLUMNS = ("i(vtbus)", REFERENCE, TAIL_A, TAIL_B, BUFFER)

# branch, its mission current, the step that puts it on the bus, and the sign of the bus current
BRANCHES = (("ref", REFERENCE, 1, +1), ("tail_a", TAIL_A, 2, -1), ("tail_b", TAIL_B, 3, -1), ("buf", BUFFER, 4, -1))

# readings average the last microsecond of a step
SETTLED = 1e-6


def step_mean(table, column, step, index):
    stop = (index + 1) * step
    return mean_between(table["time"], table[column], stop - SETTLED, stop - 1e-9)


def measure_table(table, schedule):
    step = schedule["step"]
    if table["time"][-1] < 6 * step - step / 100:
        raise MeasureError("the record ends before the last step")
    figures, errors = {}, []
    for name, column, index, sign in BRANCHES:
        mission = step_mean(table, column, step, 0)
        reading = sign * step_mean(table, "i(vtbus)", step, index)
        if mission <= 0:
            raise MeasureError(f"{name} carries no current in mission mode")
        if reading <= 0:
            raise MeasureError(f"{name} reads {reading * 1e6:.3g} uA on the bus, of the wrong sign or none")
        error = 100 * abs(reading - mission) / mission
        figures[f"{name}_error_pct"] = error
        errors.append(error)
        if name == "ref":
            figures["ref_mission_ua"] = 1e6 * mission
    figures["max_error_pct"] = max(errors)
    return figures


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("step",))
    table = read_table(folder / "testbus.dat", COLUMNS)
    return measure_table(table, schedule)


if __name__ == "__main__":
    main(measure)
