"""Test-bus readings against each branch's own mission current."""

import math
import re

from meas.waves import MeasureError, main, mean_between, read_table, read_values

REFERENCE = "@n.xdut.xbias.xswitch_mission.nsg13_hv_pmos[ids]"
BUFFER = "@n.xdut.xbuf.xtail.nsg13_hv_nmos[ids]"
COLUMNS = ("i(vtbus)", REFERENCE, BUFFER)

# In mission mode tail A runs alone in branch 0 and tail B alone in branch 1. Branch 5 is idle, so its
# devices carry only the keep-alive that every emitter node also draws.
TAIL_A_EMITTER, TAIL_B_EMITTER, IDLE_EMITTER = "emitter0", "emitter1", "emitter5"
CORE, CORE_PATH = "pi_core", "q.xdut.xcore."

# branch on the bus in each window of the schedule, with the sign of the bus current
STEPS = (("ref", +1), ("tail_a", -1), ("tail_b", -1), ("buf", -1))

# readings average the last microsecond of a window
SETTLED = 1e-6

# the reference and buffer currents must come back within this after the sequence
RETURN_PCT = 1.0


def read_show(path):
    """Each device's values from ngspice's 'show' table, as {device: {parameter: value}}.

    The table comes in blocks of a few devices, one row a parameter. Names longer than a column are cut
    short, so a device is kept by the start of its name, and names that two devices share map to None.
    """
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    devices, names = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].endswith(":") or words[0] == "model":
            continue
        if words[0] == "device":
            names = words[1:]
            for name in names:
                devices[name] = None if name in devices else {}
        elif names is not None and len(words) == len(names) + 1:
            for name, word in zip(names, words[1:]):
                try:
                    value = float(word)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: {words[0]} of {name} is {word!r}, not a number") from None
                if devices[name] is not None:
                    devices[name][words[0]] = value
        else:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}")
    if not devices:
        raise MeasureError(f"{path} lists no device")
    return devices


def core_emitters(path):
    """Emitter net of each npn13G2 instance in the core's subcircuit of a netlist, by lower-case name."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    emitters, inside = {}, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == CORE
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            models = [index for index, word in enumerate(words) if word.lower() == "npn13g2"]
            if models:
                if models[0] < 4:
                    raise MeasureError(f"{path}: {words[0]} has too few nodes")
                emitters[head] = words[3].lower()
    if not emitters:
        raise MeasureError(f"{path} has no npn13G2 in subcircuit {CORE}")
    return emitters


def branch_currents(devices, emitters):
    """Sum of collector and base current of the core's devices, by emitter net."""
    totals = {}
    for device, values in devices.items():
        if not device.startswith(CORE_PATH):
            continue
        instance = device[len(CORE_PATH):].split(".")[0]
        if not device[len(CORE_PATH):].count(".") or instance not in emitters:
            raise MeasureError(f"device {device} is not an npn13G2 of the core's netlist")
        if values is None:
            raise MeasureError(f"two devices of the core are both listed as {device}")
        if "ic" not in values or "ib" not in values:
            raise MeasureError(f"device {device} has no collector or base current")
        net = emitters[instance]
        totals[net] = totals.get(net, 0.0) + values["ic"] + values["ib"]
    for net in (TAIL_A_EMITTER, TAIL_B_EMITTER, IDLE_EMITTER):
        if net not in totals:
            raise MeasureError(f"no device of the core on {net}")
    return totals


def tail_missions(devices, emitters):
    """Each tail's mission current: its branch's emitter current less an idle branch's keep-alive."""
    totals = branch_currents(devices, emitters)
    keep_alive = totals[IDLE_EMITTER]
    return {"tail_a": totals[TAIL_A_EMITTER] - keep_alive, "tail_b": totals[TAIL_B_EMITTER] - keep_alive}


def window_ends(schedule):
    """End of each window: mission, idle (test mode, every branch off), then one step a branch."""
    step, idle = schedule["step"], schedule["idle"]
    if not 0 < SETTLED < idle <= step:
        raise MeasureError(f"a schedule of {step:g} s steps and {idle:g} s idle windows is no test sequence")
    ends = {"mission": step, "idle": step + idle}
    for number, (name, _) in enumerate(STEPS, start=1):
        ends[name] = step + idle + number * step
    return ends, step + idle + len(STEPS) * step + 2 * idle


def window_mean(time, value, end):
    return mean_between(time, value, end - SETTLED, end - 1e-9)


def measure_table(table, schedule, tails):
    ends, length = window_ends(schedule)
    time = table["time"]
    if time[-1] < length - schedule["step"] / 100:
        raise MeasureError("the record ends before the sequence returns to mission mode")
    missions = {"ref": window_mean(time, table[REFERENCE], ends["mission"]),
                "buf": window_mean(time, table[BUFFER], ends["mission"]), **tails}
    figures, errors = {}, []
    for name, sign in STEPS:
        mission = missions[name]
        reading = sign * window_mean(time, table["i(vtbus)"], ends[name])
        if not math.isfinite(mission) or mission <= 0:
            raise MeasureError(f"{name} carries no current in mission mode")
        if reading <= 0:
            raise MeasureError(f"{name} reads {reading * 1e6:.3g} uA on the bus, of the wrong sign or none")
        error = 100 * abs(reading - mission) / mission
        figures[f"{name}_error_pct"] = error
        errors.append(error)
        figures[f"{name}_mission_ua"] = 1e6 * mission
    figures["max_error_pct"] = max(errors)
    figures["idle_ua"] = -1e6 * window_mean(time, table["i(vtbus)"], ends["idle"])

    # mission mode again after the sequence
    changes = [100 * abs(window_mean(time, table[column], length) - missions[name]) / missions[name]
               for name, column in (("ref", REFERENCE), ("buf", BUFFER))]
    figures["return_pct"] = max(changes)
    if figures["return_pct"] > RETURN_PCT:
        raise MeasureError(f"the mission currents come back {figures['return_pct']:.3g} % off after the test sequence")
    return figures


def measure(folder):
    schedule = read_values(folder / "schedule.txt", ("step", "idle"))
    table = read_table(folder / "testbus.dat", COLUMNS)
    tails = tail_missions(read_show(folder / "mission.txt"), core_emitters(folder / "cells.spice"))
    return measure_table(table, schedule, tails)


if __name__ == "__main__":
    main(measure)
