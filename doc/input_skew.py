"""Input skew record"""

import argparse
import math
import re
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.rotate import CODES  # noqa: E402
from meas.waves import MeasureError, cubic_crossings, read_table  # noqa: E402

PHASES = 8
MARGIN_DEG = 1.0
FOLDER = re.compile(r"tt_extra_phase_(?P<phase>[^_]+)_extra_wire_(?P<wire>[^_]+)")
ROW = re.compile(r"\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*")
FIGURE = re.compile(r"(\w+) = (\S+)")
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6}
PIN_COLUMNS = ("v(xphase0.src_p)", "v(xphase0.src_n)", "v(ph_p0)", "v(ph_n0)")


def femtofarads(text):
    """A SPICE capacitance such as 5f, 0.02p or 1e-14, in fF."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpn]?)f?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a capacitance")
    return float(match[1]) * SCALE[match[2]]


def sweep_of(command):
    """The phase and the extra wire values (fF) that a signoff sim command sweeps."""
    words = shlex.split(command)
    settings = {}
    for flag, value in zip(words, words[1:]):
        if flag == "--at" and "=" in value:
            name, values = value.split("=", 1)
            settings[name] = values.split(",")
    if "extra_wire" not in settings or len(settings.get("extra_phase", [])) != 1:
        raise MeasureError(f"the command sets no single extra_phase and no extra_wire sweep: {command}")
    phase = float(settings["extra_phase"][0])
    if phase != int(phase) or not 0 <= phase < PHASES:
        raise MeasureError(f"extra_phase {settings['extra_phase'][0]} is not a phase from 0 to {PHASES - 1}")
    wires = sorted(femtofarads(text) for text in settings["extra_wire"])
    if wires[0] < 0:
        raise MeasureError("the sweep adds wire, so every value must be 0 or more")
    if 0.0 not in wires or len(set(wires)) < 3 or len(set(wires)) != len(wires):
        raise MeasureError("the sweep needs a run without extra wire and at least two other values, each once")
    return int(phase), wires


def read_run(path):
    """Each code's error and the figures from a rotate run's post.log."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = [number for number, line in enumerate(lines) if line.split()[:3] == ["code", "phase_deg", "error_deg"]]
    if len(header) != 1:
        raise MeasureError(f"{path}: no table of codes")
    errors, figures = {}, {}
    for line in lines[header[0] + 1:]:
        if not line.strip():
            continue
        if match := FIGURE.fullmatch(line.strip()):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
            continue
        match = ROW.fullmatch(line)
        if not match or figures:
            raise MeasureError(f"{path}: unread line {line!r}")
        try:
            code, error = int(match[1]), float(match[3])
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line.strip()!r}") from None
        if code in errors or not 0 <= code < CODES or not math.isfinite(error):
            raise MeasureError(f"{path}: code {code} is repeated, out of range or not finite")
        errors[code] = error
    if sorted(errors) != list(range(CODES)):
        raise MeasureError(f"{path}: codes {sorted(set(range(CODES)) - set(errors))} are missing")
    errors = np.array([errors[code] for code in range(CODES)])

    # the table rounds to 0.01 deg, so it must agree with the printed worst that closely
    if "max_error_deg" not in figures or not math.isfinite(figures["max_error_deg"]):
        raise MeasureError(f"{path}: no max_error_deg")
    if abs(figures["max_error_deg"] - np.max(np.abs(errors))) > 0.006:
        raise MeasureError(f"{path}: max_error_deg {figures['max_error_deg']} disagrees with the table")
    return errors, figures


def collect(spec, phase, wires):
    """One run a value of extra wire, in the order of the values."""
    found = {}
    folders = sorted((spec / "rotate").iterdir()) if (spec / "rotate").is_dir() else []
    for folder in folders:
        match = FOLDER.fullmatch(folder.name)
        if not match or float(match["phase"]) != phase:
            continue
        wire = femtofarads(match["wire"])
        if wire in found:
            raise MeasureError(f"two runs at {wire:g} fF: {found[wire].name} and {folder.name}")
        found[wire] = folder
    runs = []
    for wire in wires:
        if wire not in found:
            raise MeasureError(f"no run folder at {wire:g} fF on phase {phase} under {spec / 'rotate'}")
        errors, figures = read_run(found[wire] / "post.log")
        runs.append({"wire": wire, "folder": found[wire], "errors": errors, "figures": figures})
        print(f"read {found[wire].name}: worst error {figures['max_error_deg']:.2f} deg")
    return runs


def natives(phase):
    return phase * 2, phase * 2 + CODES // 2


def worst(errors):
    """The code with the largest error either way, and that error."""
    code = int(np.argmax(np.abs(errors)))
    return code, float(errors[code])


def slopes(wires, errors):
    """Slope of each code's error at zero extra wire, deg/fF.

    The delay behind the source resistance grows a little less than in proportion to the wire, so a
    straight line through every run would understate the slope where the rule lies. A parabola
    through each code's runs gives the slope at zero instead.
    """
    return np.polyfit(np.asarray(wires, dtype=float), np.asarray(errors, dtype=float), 2)[1]


def crossing(wires, worst_errors, limit):
    """Extra wire at which the worst error first reaches limit, between the runs; None if never."""
    for (w0, e0), (w1, e1) in zip(zip(wires, worst_errors), zip(wires[1:], worst_errors[1:])):
        if e1 >= limit:
            return w0 + (limit - e0) * (w1 - w0) / (e1 - e0) if e0 < limit else w0
    return None


def band_bound(base, slope, phase, limit):
    """Largest spread of the sixteen input wires that keeps every code within limit.

    Extra wire on phase j moves the codes as on the swept phase, turned by 2 (j - phase) codes. For
    each code the worst spread puts every phase that moves it up at the top of the band and every
    other phase at the bottom, or the other way round.
    """
    shifted = np.array([np.roll(slope, 2 * (other - phase)) for other in range(PHASES)])
    up = np.sum(np.clip(shifted, 0, None), axis=0)
    down = np.sum(np.clip(-shifted, 0, None), axis=0)
    with np.errstate(divide="ignore"):
        bounds = np.concatenate([np.where(up > 0, (limit - base) / up, np.inf),
                                 np.where(down > 0, (limit + base) / down, np.inf)])
    if np.any(bounds < 0):
        raise MeasureError("a code already lies outside the limit without extra wire")
    return float(np.min(bounds))


def pin_delay(table):
    """Median delay of phase 0 from its source to its pins (ps), both edges, after the first period."""
    time = table["time"]
    source = table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"]
    pins = table["v(ph_p0)"] - table["v(ph_n0)"]
    delays = []
    for rising in (True, False):
        starts = cubic_crossings(time, source, rising=rising)
        ends = cubic_crossings(time, pins, rising=rising)
        starts, ends = starts[starts > 1e-9], ends[ends > 1e-9]
        index = np.searchsorted(starts, ends) - 1
        delays.append((ends - starts[np.clip(index, 0, None)])[index >= 0])
    delays = np.concatenate(delays)
    if len(delays) < 4 or np.any(delays <= 0) or np.any(delays > 50e-12):
        raise MeasureError("phase 0's pins do not follow its source within 50 ps")
    return 1e12 * float(np.median(delays))


def analyse(runs, phase):
    wires = [run["wire"] for run in runs]
    errors = np.array([run["errors"] for run in runs])
    base = errors[wires.index(0.0)]
    slope = slopes(wires, errors)
    native = list(natives(phase))
    worst_errors = [abs(worst(row)[1]) for row in errors]
    limit = abs(worst(base)[1]) + MARGIN_DEG
    result = {"slope": slope, "native_slope": float(np.mean(slope[native])), "limit": limit,
              "crossing": crossing(wires, worst_errors, limit), "band": band_bound(base, slope, phase, limit)}
    result["rule"] = min(result["band"], result["crossing"] if result["crossing"] is not None else math.inf)
    for run in runs:
        run["worst"] = worst(run["errors"])
        run["native"] = [float(run["errors"][code]) for code in native]
        run["native_shift"] = float(np.mean(run["native"]) - np.mean(base[native]))
    return result


def rst_table(header, rows):
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda words: "  ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def write(path, runs, result, phase, command, revision):
    first, second = natives(phase)
    base = runs[0]
    header = ["Extra wire (fF)", "Added delay at the pins (ps)", "Worst code", "Its error (deg)",
              f"Code {first} (deg)", f"Code {second} (deg)", "Native shift (deg)", "Shift per fF (deg/fF)"]
    rows = []
    for run in runs:
        added = "" if run.get("pin_delay") is None else f"{run['pin_delay'] - base['pin_delay']:.2f}"
        secant = f"{run['native_shift'] / run['wire']:.4f}" if run["wire"] else ""
        rows.append([f"{run['wire']:g}", added, str(run["worst"][0]), f"{run['worst'][1]:+.2f}",
                     f"{run['native'][0]:+.2f}", f"{run['native'][1]:+.2f}", f"{run['native_shift']:+.2f}", secant])
    where = "the working tree" if revision == "working tree" else f"commit {revision}"
    crossed = ("The worst code did not reach that figure in any run."
               if result["crossing"] is None else
               f"With the extra wire on phase {phase} alone, the worst code reaches it at "
               f"{result['crossing']:.1f} fF, read between the runs.")

    lines = ["Input skew", "==========", "",
             "Each of the eight clock phases reaches Privane as a CML pair through 100 ohm and 30 fF of wire on each",
             "side. A longer route on one phase loads both of its wires with more capacitance, which delays that phase",
             "behind its source resistance and moves the codes that use it. This record gives that sensitivity and the",
             "matching of the sixteen input routes that keeps it small.", "",
             "How it was run", "--------------", "",
             f"The rotate bench was run at tt without mismatch on {where}, with the extra wire on both inputs of",
             f"phase {phase} set through ``--at`` and every other condition as in sign-off. ``make input-skew`` runs the",
             "sweep, at most two runs at once, and writes this record from its run folders::", "",
             f"    {command}", "",
             "The interpolator core is its extracted layout and the other blocks are their schematics, as in sign-off.",
             "The bench's ``extra_wire`` parameter is a capacitor on each input of phase ``extra_phase``, beside its",
             "30 fF. At 0 F it leaves the bench exactly as sign-off runs it.",
             f"Phase {phase}'s native codes are {first} and {second}, where both tails sit on its branches, and its",
             "midpoints take about half of its move. Every error is from the 11.25 degree grid with the common",
             "offset removed, as the phase error row reads it, so a move of one phase's codes also shifts every",
             "other code a little the other way.", ""]
    if base.get("pin_delay") is not None:
        lines += ["The added delay is read back between phase 0's source and its pins in each run's ``rotate.dat``,",
                  "and shows that ``--at`` reached the deck.", ""]
    lines += ["Results", "-------", ""]
    lines += rst_table(header, rows)
    lines += ["", "The last column divides the native shift by the extra wire, so it shows how far the response departs",
              "from a straight line. A parabola fitted through each code's runs gives the slope at zero extra wire,",
              f"{result['native_slope']:.3f} deg/fF at the native codes of phase {phase}. That is the sensitivity.", "",
              "Matching rule", "-------------", "",
              f"With matched routes the worst code is {abs(worst(base['errors'])[1]):.2f} deg, so the rule keeps every",
              f"code within {result['limit']:.2f} deg.", crossed, "",
              "A route can also be short, and any phase can be the one that is off. The slope of each code at zero,",
              "turned to each of the eight phases, gives the worst arrangement of the sixteen wires within a given",
              "spread, with every phase that moves a code up at one end of the spread and every other phase at the",
              "other.",
              f"That keeps the worst code within {result['limit']:.2f} deg for a spread up to {result['band']:.1f} fF.", "",
              f"So match the sixteen input routes within {math.floor(10 * result['rule']) / 10:.1f} fF of each other,",
              "largest against smallest.", "",
              "The two wires of each phase were loaded equally. A difference between the p and n wires of one phase",
              "was not run. Only tt was run, and the slow_cold and fast_hot corners and the mismatch samples were not",
              "run with extra wire."]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description="Write the input skew record from a sweep of the rotate bench.")
    parser.add_argument("spec", nargs="?", default="build/input_skew/spec", type=Path, help="the sweep's spec folder")
    parser.add_argument("--out", default="doc/input_skew.rst", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the sweep, for the record")
    parser.add_argument("--revision", required=True, help="the commit the sweep ran on, or 'working tree'")
    options = parser.parse_args()

    try:
        phase, wires = sweep_of(options.command)
        runs = collect(options.spec, phase, wires)
        result = analyse(runs, phase)

        # read back the added delay where the bench saves the pins
        for run in runs:
            run["pin_delay"] = pin_delay(read_table(run["folder"] / "rotate.dat", PIN_COLUMNS)) if phase == 0 else None
            print(f"{run['wire']:g} fF: worst code {run['worst'][0]} at {run['worst'][1]:+.2f} deg, "
                  f"native codes {run['native'][0]:+.2f} and {run['native'][1]:+.2f} deg")
    except MeasureError as error:
        sys.exit(f"input skew: {error}")
    print(f"sensitivity {result['native_slope']:.4f} deg/fF, spread for {result['limit']:.2f} deg {result['rule']:.1f} fF")
    write(options.out, runs, result, phase, options.command, options.revision)


if __name__ == "__main__":
    main()
