"""Model bench: block runs, the model's parameters, and the whole circuit against the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import rotate
from meas.waves import MeasureError, cubic_crossings, fundamental, read_table, read_values, report, wrap180
from model import parameters, phasor

ROOT = Path(__file__).resolve().parents[1]
BRANCH_DECK = "benches/model_branches.sp"
MISMATCH_DECK = "benches/model_mismatch.sp"
TAIL_NOISE_DECK = "benches/model_tail_noise.sp"
LOAD_NOISE_DECK = "benches/model_load_noise.sp"
ROTATE_DECK = "benches/rotate.sp"
CLOCK_INPUTS = "benches/clock_inputs.inc"

# schedule of the branch run
FIRST_S = 1.4e-9
WINDOW_S = 1.4e-9
OVERLAP_S = 400e-12
RISE_S = 50e-12
STEP_UA = 50.0
AREA_STEP = 0.1
MISMATCH_WINDOWS = 3

COLUMNS = ("v(xphase0.src_p)", "v(xphase0.src_n)", "v(pi_p)", "v(pi_n)", "v(out_p)", "v(out_n)")

STEPS = {"native": (0, {"tail_a": {"tail_a": STEP_UA},
                        "common": {"tail_a": STEP_UA, "tail_b": STEP_UA, "buffer": 2 * STEP_UA}}),
         "midpoint": (1, {"tail_a": {"tail_a": STEP_UA},
                          "tail_b": {"tail_b": STEP_UA},
                          "common": {"tail_a": STEP_UA, "tail_b": STEP_UA, "buffer": 2 * STEP_UA}})}


def schedule():
    """Windows of the branch run: name, code, and the current steps held through the window.

    The codes run 0 to 31 and back to 0 as in the rotate bench, so every code has the history that it
    has there. Then each state's steps follow, each between two plain windows of its code, whose mean
    is its baseline. The phase still drifts by up to a few tenths of a degree in the first window
    after a code change, so that window is left out of every baseline.
    """
    windows = [(f"code{c}", c, {}) for c in range(phasor.CODES)] + [("code0_again", 0, {})]
    for state, (code, steps) in STEPS.items():
        if windows[-1][1] != code:
            windows.append((f"{state}_settle", code, {}))
        windows.append((f"{state}_base0", code, {}))
        for number, (name, held) in enumerate(steps.items(), start=1):
            windows += [(f"{state}_{name}", code, held), (f"{state}_base{number}", code, {})]
    return windows


def spans(count, first=FIRST_S, window=WINDOW_S):
    return [(0.0 if w == 0 else first + (w - 1) * window, first + w * window) for w in range(count)]


# drive of the gates and steps

GATES = [(tail, b) for tail in "ab" for b in range(phasor.BRANCHES)]


def gate_levels(code):
    """Gate level of each steering switch at a code: 1 where its tail sits."""
    branch = dict(zip("ab", phasor.code_branches(code)))
    return {(tail, b): int(branch[tail] == b) for tail, b in GATES}


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v}" for t, v in points) + ")"


def gate_waveform(levels, starts, high):
    """Make before break: a gate rises as its window opens and falls an overlap into the next one."""
    points = [(0.0, high if levels[0] else 0)]
    for level, previous, start in zip(levels[1:], levels[:-1], starts[1:]):
        if level == previous:
            continue
        edge = start if level else start + OVERLAP_S
        points += [(edge, high if previous else 0), (edge + RISE_S, high if level else 0)]
    return points


def step_waveform(values, starts):
    points = [(0.0, values[0])]
    for value, previous, start in zip(values[1:], values[:-1], starts[1:]):
        if value != previous:
            points += [(start, previous), (start + RISE_S, value)]
    return points


STEP_NODES = {"tail_a": "xcore.tail_a 0", "tail_b": "xcore.tail_b 0",
              "buffer": "xbuf.tail 0"}


def transient_drive(windows):
    """Gate sources, wire and current steps for the branch run."""
    starts = [start for start, _ in spans(len(windows))]
    lines = [f".param first={FIRST_S:.6g} code={WINDOW_S:.6g} stop={starts[-1] + WINDOW_S:.6g}",
             ".csparam first={first} code={code} period={period}"]
    for tail, b in GATES:
        levels = [gate_levels(code)[(tail, b)] for _, code, _ in windows]
        for name, wave in ((f"g{tail}{b}", levels), (f"g{tail}_off{b}", [1 - level for level in levels])):
            lines += [f"v{name} drive_{name} 0 {pwl(gate_waveform(wave, starts, '{vdd}'))}",
                      f"r{name} drive_{name} {name} 1k", f"cw_{name} {name} 0 15f"]
    lines += ["rgta 0 gta 1k", "rgtb 0 gtb 1k", "cw_gta gta 0 15f", "cw_gtb gtb 0 15f"]
    # A step sinks current from a tail node, so the pair above carries that much more.
    for step, nodes in STEP_NODES.items():
        values = [f"{1e-6 * held.get(step, 0.0):.6g}" for _, _, held in windows]
        lines.append(f"istep_{step} {nodes} {pwl(step_waveform(values, starts))}")
    return "\n".join(lines) + "\n"


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def clock_shape():
    """Period, edge and amplitude (peak, one side) of the clock phases, read from their include."""
    text = (ROOT / CLOCK_INPUTS).read_text()
    found = {name: re.search(rf"\b{name}=(\S+)", text) for name in ("period", "edge", "amplitude")}
    if not all(found.values()):
        raise MeasureError(f"{CLOCK_INPUTS}: no period, edge or amplitude parameter")
    return {name: spice_number(match.group(1)) for name, match in found.items()}


def held_phase_levels(instant_deg):
    """Each phase's differential level at an instant of phase 0's cycle, as its source gives it."""
    shape = clock_shape()
    sharp = 2.1972 * shape["period"] / (2 * np.pi * 0.8 * shape["edge"])
    angles = np.radians(instant_deg - 22.5 * np.arange(8))
    return list(2 * shape["amplitude"] * np.tanh(sharp * np.sin(angles)) / np.tanh(sharp))


def static_drive(code, instant_deg, tail_a_on_bus=False):
    """Held phases and gate levels for a .noise run."""
    lines = []
    for k, level in enumerate(held_phase_levels(instant_deg)):
        lines += [f"vsource_p{k} src_p{k} 0 {{vdd-0.25+{level / 2:.6g}}}",
                  f"vsource_n{k} src_n{k} 0 {{vdd-0.25-{level / 2:.6g}}}",
                  f"rsource_p{k} src_p{k} ph_p{k} 100", f"rsource_n{k} src_n{k} ph_n{k} 100",
                  f"cwire_p{k} ph_p{k} 0 30f", f"cwire_n{k} ph_n{k} 0 30f"]
    levels = gate_levels(code)
    if tail_a_on_bus:
        levels.update({("a", b): 0 for b in range(phasor.BRANCHES)})
    for (tail, b), level in levels.items():
        lines += [f"vg{tail}{b} drive_g{tail}{b} 0 {'{vdd}' if level else 0}", f"rg{tail}{b} drive_g{tail}{b} g{tail}{b} 1k",
                  f"vg{tail}_off{b} drive_g{tail}_off{b} 0 {0 if level else '{vdd}'}",
                  f"rg{tail}_off{b} drive_g{tail}_off{b} g{tail}_off{b} 1k"]
    lines += [f"vgta drive_gta 0 {'{vdd}' if tail_a_on_bus else 0}", "rgta drive_gta gta 1k", "rgtb 0 gtb 1k"]
    return "\n".join(lines) + "\n"


# decks and runs

def netlist_cells(netlist):
    return set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text()))


def inline(path, folder, cells, seen=()):
    """A deck's text with its includes written in, leaving out the cells that the netlist holds."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.include\s+\"?([^\"\s]+)\"?", line)
        if not match:
            lines.append(line)
            continue
        name = match.group(1)
        cell = re.fullmatch(r"cells/(\w+)\.sp", name)
        if cell and cell.group(1) in cells:
            continue
        target = next((base / name for base in (ROOT, folder) if (base / name).is_file()), None)
        if target is None:
            raise MeasureError(f"{path.name}: include {name} is missing")
        if target in seen:
            raise MeasureError(f"{path.name}: include {name} includes itself")
        lines += inline(target, folder, cells, (*seen, target))
    return lines


def instantiated(lines):
    """Subcircuits that the lines instantiate (the last word of each x line that is no parameter)."""
    joined = re.sub(r"\n\+", " ", "\n".join(lines))
    names = set()
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and not line.lstrip().startswith("*"):
            plain = [word for word in words[1:] if "=" not in word]
            if plain:
                names.add(plain[-1])
    return names


def compose(deck, folder, header, netlist):
    """A deck for this corner: the header and netlist that signoff gives, then the deck inlined."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = netlist_cells(netlist)
    body = inline(ROOT / deck, folder, cells)
    defined = cells | set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", "\n".join(body)))
    missing = sorted(name for name in instantiated(body)
                     if name not in defined and (ROOT / "cells" / f"{name}.sp").is_file())
    if missing:
        raise MeasureError(f"{deck}: no subcircuit {', '.join(missing)} in the netlist; "
                           "list it in the model bench's cells")
    text = "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n"
    (folder / "run.sp").write_text(text)


def simulate(folder, outputs):
    """Run ngspice on folder/run.sp, one thread, and fail on an error or a missing output."""
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    problems = [line for line in text.splitlines()
                if re.match(r"(?i)\s*error\b", line) or "timestep too small" in line.lower()]
    if result.returncode != 0 or problems:
        raise MeasureError(f"{folder.name}: ngspice failed (exit {result.returncode}): {' '.join(problems[:2])}")
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{folder.name}: ngspice wrote no {name}")
    print(f"{folder.name}: done", flush=True)


# branch run

def crossing_slope(time, value, start, stop):
    """Mean steepness of the output where it crosses zero in [start, stop], in V/s."""
    gradient = np.gradient(value, time)
    slopes = []
    for rising in (True, False):
        edges = cubic_crossings(time, value, rising=rising)
        edges = edges[(edges >= start) & (edges <= stop)]
        slopes += list(np.abs(np.interp(edges, time, gradient)))
    if len(slopes) < 2:
        raise MeasureError("no output crossing in a window")
    return float(np.mean(slopes))


def measure_windows(table, period, windows):
    """Phase at the core and at the buffer, amplitude and slope of each window's last two periods."""
    time = table["time"]
    window_spans = spans(len(windows))
    if time[-1] < window_spans[-1][1] - period / 100:
        raise MeasureError("the branch run ends before its last window")
    reference = table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"]
    core = table["v(pi_p)"] - table["v(pi_n)"]
    out = table["v(out_p)"] - table["v(out_n)"]
    core_phase, core_settle, _ = rotate.code_phases(time, reference, core, period, window_spans)
    out_phase, out_settle, _ = rotate.code_phases(time, reference, out, period, window_spans)
    settle = np.maximum(core_settle, out_settle)
    result = {}
    for number, ((name, _, _), (_, stop)) in enumerate(zip(windows, window_spans)):
        if settle[number] > rotate.SETTLE_DEG:
            raise MeasureError(f"window {name} has not settled: its last two periods differ by {settle[number]:.2f} deg")
        start = stop - 2 * period
        result[name] = {"core_deg": core_phase[number], "out_deg": out_phase[number],
                        "core_v": abs(fundamental(time, core, start, stop, 1 / period)),
                        "out_v": abs(fundamental(time, out, start, stop, 1 / period)),
                        "slope_v_per_s": crossing_slope(time, out, start, stop),
                        "settle_deg": settle[number]}
    return result


def fit_buffer(windows):
    """Buffer delay and gain against input amplitude over the 32 codes."""
    names = [f"code{c}" for c in range(phasor.CODES)]
    amplitude = np.array([windows[n]["core_v"] for n in names])
    delay = np.array([wrap180(windows[n]["out_deg"] - windows[n]["core_deg"]) for n in names])
    gain = np.array([windows[n]["out_v"] / windows[n]["core_v"] for n in names])
    reference = float(np.mean(amplitude[0::2]))
    slope, intercept = np.polyfit(amplitude - reference, delay, 1)
    compression = np.polyfit(np.log(amplitude / reference), np.log(gain * amplitude), 1)[0]
    return {"buffer_delay_deg": float(intercept), "buffer_delay_deg_per_v": float(slope),
            "buffer_reference_v": reference, "buffer_gain": float(np.mean(gain[0::2])),
            "buffer_compression": float(compression)}


def step_sensitivity(windows, state, step, size, key="out_deg"):
    """Phase moved by a step, per unit of step, against the mean of the plain windows either side."""
    names = list(windows)
    at = names.index(f"{state}_{step}")
    before, after = windows[names[at - 1]][key], windows[names[at + 1]][key]
    baseline = before + wrap180(after - before) / 2
    return float(wrap180(windows[names[at]][key] - baseline)) / size


def branch_parameters(windows, period):
    """Model parameters from the branch run's windows."""
    values = {"frequency_hz": 1 / period}
    # branch 0 from its second visit, reached from code 31 as every other native code is reached
    for b in range(phasor.BRANCHES):
        name = f"code{2 * b}" if b else "code0_again"
        values[f"branch{b}_phase_deg"] = windows[name]["core_deg"]
        values[f"branch{b}_amplitude_v"] = windows[name]["core_v"]

    # split factor: the midpoint's phasor against the mean of its branches' native phasors
    natives = parameters.branches(values)
    measured = phasor.branch_phasor(windows["code1"]["core_deg"], windows["code1"]["core_v"])
    split = measured / ((natives[0] + natives[1]) / 2)
    values["split_gain"] = abs(split)
    values["split_turn_deg"] = float(np.degrees(np.angle(split)))
    values.update(fit_buffer(windows))

    # tail steps, read at the buffer output
    for state in parameters.STATES:
        for step in ("tail_a", "tail_b", "common"):
            # both tails sit on one branch at a native code, so tail B acts as tail A does
            name = step if step in STEPS[state][1] else "tail_a"
            values[f"{state}_{step}_deg_per_ua"] = step_sensitivity(windows, state, name, STEP_UA)
    values["native_slope_v_per_s"] = float(np.mean([windows[f"code{c}"]["slope_v_per_s"]
                                                    for c in range(0, phasor.CODES, 2)]))
    values["midpoint_slope_v_per_s"] = float(np.mean([windows[f"code{c}"]["slope_v_per_s"]
                                                      for c in range(1, phasor.CODES, 2)]))
    return values


def area_sensitivity(folder, period):
    """Core phase moved by a unit of extra area on one p-side instance of branch 0."""
    stop = FIRST_S + (MISMATCH_WINDOWS - 1) * WINDOW_S
    window = [(stop - WINDOW_S, stop)]
    phases = []
    for name in ("nominal.dat", "altered.dat"):
        table = read_table(folder / name, COLUMNS)
        reference = table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"]
        phase, settle, _ = rotate.code_phases(table["time"], reference, table["v(pi_p)"] - table["v(pi_n)"],
                                              period, window)
        phases.append(phase[0])
    return float(wrap180(phases[1] - phases[0])) / AREA_STEP


# noise runs

def read_raw(path):
    """Vectors of an ASCII rawfile written by ngspice, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [line.split("\t")[2] for line in lines[start:start + count]]
        values = " ".join(lines[start + count + 1:]).split()
        data = np.array([float(word) for word in values]).reshape(points, count + 1)
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not an ASCII rawfile ({error})") from None
    if lines[start + count] != "Values:" or np.any(data[:, 0] != np.arange(points)):
        raise MeasureError(f"{path}: its values are out of order")
    table = {}
    for name, column in zip(names, data[:, 1:].T):
        table.setdefault(name, column)
    return table


def device_totals(table):
    """Each device's own output noise: the contributions that no other contribution's name extends."""
    names = [name for name in table if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    totals = {}
    for name in names:
        if not any(other != name and (name.startswith(other + "_") or name.startswith(other + " "))
                   for other in known):
            totals[name] = table[name]
    if not totals:
        raise MeasureError("the noise run gave no contribution of any device")
    total = np.sqrt(sum(value ** 2 for value in totals.values()))
    if not np.allclose(total, table["onoise_spectrum"], rtol=1e-3, atol=0):
        raise MeasureError("the device contributions do not add up to the output noise")
    return totals


def tail_devices(netlist):
    """MOS instances of the core whose gate is nbias: the unit tails and the keep-alives."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ims)^\s*\.subckt\s+pi_core\b(.*?)^\s*\.ends", text)
    if not body:
        raise MeasureError("the netlist holds no pi_core")
    names = [line.split()[0].lower() for line in re.sub(r"\n\+", " ", body.group(1)).splitlines()
             if line.strip() and line.split()[0].lower().startswith("x") and len(line.split()) > 2
             and line.split()[2].lower() == "nbias"]
    if len(names) < 2:
        raise MeasureError("no tail device on nbias in pi_core")
    return names


def grouped(totals, tails):
    """Noise by source: the reference (the bias block), the tails and keep-alives, the load (the rest
    of the core and the buffer), and the bench (the phase sources' resistors and the sampler)."""
    groups = {"reference": 0.0, "tail": 0.0, "load": 0.0, "bench": 0.0}
    for name, value in totals.items():
        path = name.split(".")
        if "xbias" in path:
            group = "reference"
        elif "xcore" in path and path[path.index("xcore") + 1] in tails:
            group = "tail"
        elif "xcore" in path or "xbuf" in path:
            group = "load"
        else:
            group = "bench"
        groups[group] = groups[group] + value ** 2
    return {name: np.sqrt(value) for name, value in groups.items()}


def noise_parameters(tail_folder, load_folder, netlist):
    tails = tail_devices(netlist)
    tail = read_raw(tail_folder / "tail_noise.raw")
    load = read_raw(load_folder / "load_noise.raw")
    if not np.allclose(tail["frequency"], load["frequency"]):
        raise MeasureError("the two noise runs have different frequencies")
    tail_groups = grouped(device_totals(tail), tails)
    load_groups = grouped(device_totals(load), tails)
    columns = {"frequency_hz": tail["frequency"],
               "tail_a_per_rthz": np.sqrt(tail_groups["tail"] ** 2 + tail_groups["load"] ** 2),
               "reference_a_per_rthz": tail_groups["reference"],
               "load_v_per_rthz": load_groups["load"]}
    return columns, load_groups["bench"]


# model against the transistors

def model_errors(values):
    phases = phasor.output_phases(parameters.branches(values), parameters.split(values), parameters.buffer(values))
    return phasor.grid_error(phases)


def transistor_errors(folder):
    table = read_table(folder / "rotate.dat", rotate.COLUMNS)
    schedule_values = read_values(folder / "schedule.txt", ("first", "code", "period"))
    figures, codes = rotate.analyse(table, schedule_values)
    return np.array([error for _, _, error, _, _ in codes]), figures


def comparison(model, transistors):
    """Largest per-code gap and the gap of the native-to-midpoint split, offsets removed on both."""
    if len(model) != phasor.CODES or len(transistors) != phasor.CODES:
        raise MeasureError("the model and the transistors do not give 32 codes each")
    return {"error_gap_deg": float(np.max(np.abs(model - transistors))),
            "split_gap_deg": float(abs(phasor.split_deg(model) - phasor.split_deg(transistors)))}


def jitter_figures(values, noise):
    """Jitter at the worse of the native and midpoint crossings, by source, in fs."""
    sources = parameters.noise_sources(noise)
    by_state = {}
    for name in parameters.STATES:
        densities = phasor.jitter_density(sources, parameters.state(values, name), values["frequency_hz"])
        by_state[name] = phasor.jitter_rms(densities, noise["frequency_hz"])
    worst = max(by_state, key=lambda name: by_state[name]["total"])
    figures = {"jitter_fs": 1e15 * by_state[worst]["total"]}
    figures.update({f"jitter_{source}_fs": 1e15 * by_state[worst][source] for source in ("tail", "reference", "load")})
    figures["jitter_native_fs"] = 1e15 * by_state["native"]["total"]
    figures["jitter_midpoint_fs"] = 1e15 * by_state["midpoint"]["total"]
    return figures


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run this through signoff")
    return {name: os.environ[name] for name in names}


def run():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]

    # block runs
    windows = schedule()
    branch_folder = folder / "branches"
    branch_folder.mkdir(parents=True, exist_ok=True)
    (branch_folder / "drive.inc").write_text(transient_drive(windows))
    compose(BRANCH_DECK, branch_folder, header, netlist)
    simulate(branch_folder, ("branches.dat", "schedule.txt"))

    mismatch_folder = folder / "mismatch"
    mismatch_folder.mkdir(parents=True, exist_ok=True)
    (mismatch_folder / "drive.inc").write_text(transient_drive([("code0", 0, {})] * MISMATCH_WINDOWS))
    compose(MISMATCH_DECK, mismatch_folder, header, netlist)
    simulate(mismatch_folder, ("nominal.dat", "altered.dat", "schedule.txt"))

    tail_folder = folder / "tail_noise"
    tail_folder.mkdir(parents=True, exist_ok=True)
    (tail_folder / "drive.inc").write_text(static_drive(0, 0.0, tail_a_on_bus=True))
    compose(TAIL_NOISE_DECK, tail_folder, header, netlist)
    simulate(tail_folder, ("tail_noise.raw", "operating.txt"))

    load_folder = folder / "load_noise"
    load_folder.mkdir(parents=True, exist_ok=True)
    (load_folder / "drive.inc").write_text(static_drive(0, 0.0))
    compose(LOAD_NOISE_DECK, load_folder, header, netlist)
    simulate(load_folder, ("load_noise.raw", "operating.txt"))

    # parameters
    period = read_values(branch_folder / "schedule.txt", ("period",))["period"]
    measured = measure_windows(read_table(branch_folder / "branches.dat", COLUMNS), period, windows)
    values = branch_parameters(measured, period)
    values["area_sensitivity_deg"] = area_sensitivity(mismatch_folder, period)
    values["temperature_c"] = float(env["SIGNOFF_TEMP"])
    parameters.write_parameters(folder / "parameters.csv", values)
    noise_columns, bench_noise = noise_parameters(tail_folder, load_folder, netlist)
    parameters.write_noise(folder / "noise.csv", noise_columns)
    with open(folder / "windows.txt", "w") as table:
        table.write("window  core_deg  out_deg  core_mV  out_mV  slope_mV_per_ps  settle_deg\n")
        for name, w in measured.items():
            table.write(f"{name:16s} {w['core_deg']:8.3f} {w['out_deg']:8.3f} {1e3 * w['core_v']:7.1f} "
                        f"{1e3 * w['out_v']:7.1f} {1e-9 * w['slope_v_per_s']:7.3f} {w['settle_deg']:6.3f}\n")

    # the model from its tables
    values = parameters.read_parameters(folder / "parameters.csv")
    noise = parameters.read_noise(folder / "noise.csv")
    model = model_errors(values)
    figures = {"model_max_error_deg": float(np.max(np.abs(model))),
               "model_split_deg": float(phasor.split_deg(model))}
    figures.update(jitter_figures(values, noise))
    figures["tail_noise_pa"] = 1e12 * float(np.interp(1e6, noise["frequency_hz"], noise["tail_a_per_rthz"]))
    figures["reference_noise_pa"] = 1e12 * float(np.interp(1e6, noise["frequency_hz"], noise["reference_a_per_rthz"]))
    figures["load_noise_nv"] = 1e9 * float(np.interp(1e6, noise["frequency_hz"], noise["load_v_per_rthz"]))
    figures["bench_noise_nv"] = 1e9 * float(bench_noise[0])

    # whole circuit through the 32 codes
    rotate_folder = folder / "rotate"
    compose(ROTATE_DECK, rotate_folder, header, netlist)
    simulate(rotate_folder, ("rotate.dat", "schedule.txt"))
    transistors, rotate_figures = transistor_errors(rotate_folder)
    figures.update(comparison(model, transistors))
    figures["transistor_max_error_deg"] = rotate_figures["max_error_deg"]
    figures["transistor_split_deg"] = rotate_figures["split_deg"]

    print("code  model_error_deg  transistor_error_deg")
    for code in range(phasor.CODES):
        print(f"{code:4d}  {model[code]:+15.3f}  {transistors[code]:+20.3f}")
    print("note: jitter and noise figures are .noise estimates at held operating points of a clocked circuit")
    return figures


def main():
    try:
        figures = run()
    except (MeasureError, parameters.ParameterError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    report(figures)


if __name__ == "__main__":
    main()
