"""Direction record: per-period phase and node levels of codes 5 and 29 reached from both sides"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.waves import MeasureError, crossings, mean_between, read_table, read_values, wrap180  # noqa: E402

PERIODS = 7

# change index in benches/direction.sp, code after it, side that moves, old and new branch
CHANGES = {
    "5 from below": (1, "b", 2, 3),
    "5 from above": (3, "a", 3, 2),
    "29 from below": (6, "b", 14, 15),
    "29 from above": (8, "a", 15, 14),
}
PAIRS = (("5 from below", "5 from above"), ("29 from below", "29 from above"))


def change_time(schedule, index):
    """Moment of change 1 to 9 in the deck's schedule."""
    first, window, jump = schedule["first"], schedule["window"], schedule["jump"]
    return first + (index - 1) * window if index <= 5 else first + (index - 2) * window + jump


def period_phases(time, output, reference, period, start):
    """Output phase in degrees of each of the first periods after start, from both edge directions.

    Period k takes the k-th rising and the k-th falling output edge after start.
    """
    rising, falling = crossings(time, output, rising=True), crossings(time, output, rising=False)
    phases = []
    for k in range(PERIODS):
        angles = []
        for edges, shift in ((rising, 0.0), (falling, 180.0)):
            after = edges[edges >= start]
            if len(after) <= k or after[k] > start + (k + 1.5) * period:
                raise MeasureError(f"no output edge for period {k + 1} after {start * 1e9:.3f} ns")
            before = reference[reference <= after[k]]
            if len(before) == 0:
                raise MeasureError(f"no reference edge before the output edge at {after[k] * 1e9:.3f} ns")
            angles.append((after[k] - before[-1]) / period * 360.0 - shift)
        phases.append(float(np.degrees(np.angle(np.mean(np.exp(1j * np.radians(angles))))) % 360.0))
    return phases


def period_means(time, value, period, start):
    """Mean of a node in each of the periods after start."""
    means = []
    for k in range(PERIODS):
        low, high = start + k * period, start + (k + 1) * period
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two samples in the period from {low * 1e9:.3f} ns")
        means.append(float(mean_between(time, value, low, high)))
    return means


def nodes(side, old, new):
    """Node names and labels of one change."""
    return [(f"v(xdut.g{side}{new})", "new gate"), (f"v(xdut.g{side}{old})", "old gate"),
            (f"v(xdut.g{side}{old}_off)", "old dummy gate"), (f"v(xdut.xcore.emitter{new})", "new emitter"),
            (f"v(xdut.xcore.emitter{old})", "old emitter"), ("v(xdut.xcore.tail_a)", "tail_a"),
            ("v(xdut.xcore.tail_b)", "tail_b")]


def record(folder):
    """Per-period phase and node means of each change, from one run folder."""
    schedule = read_values(folder / "schedule.txt", ("first", "window", "jump", "period"))
    table = read_table(folder / "direction.dat", ("v(out_p)", "v(out_n)", "v(xphase0.src_p)", "v(xphase0.src_n)"))
    period = schedule["period"]
    if abs(schedule["window"] - PERIODS * period) > period / 100:
        raise MeasureError(f"the window is not {PERIODS} periods")
    time = table["time"]
    output = table["v(out_p)"] - table["v(out_n)"]
    reference = crossings(time, table["v(xphase0.src_p)"] - table["v(xphase0.src_n)"], rising=True)
    changes = {}
    for name, (index, side, old, new) in CHANGES.items():
        start = change_time(schedule, index)
        if time[-1] < start + PERIODS * period:
            raise MeasureError(f"the record ends before code {name} has its {PERIODS} periods")
        levels = {}
        for node, label in nodes(side, old, new):
            if node not in table:
                raise MeasureError(f"{folder / 'direction.dat'}: no column {node}")
            levels[label] = period_means(time, table[node], period, start)
        changes[name] = {"phase": period_phases(time, output, reference, period, start), "levels": levels}
    return changes


def gaps(changes):
    """Phase from below less phase from above, for each code and period."""
    return {below.split()[0]: [float(wrap180(b - a)) for b, a in zip(changes[below]["phase"], changes[above]["phase"])]
            for below, above in PAIRS}


def table_rst(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write(corners, command, path):
    lines = ["Direction record", "================", "",
             "Written by ``doc/direction_gap.py`` from the runs of ``" + command + "``. Each code's phase is",
             "given for every period of its seven-period window, from the output's rising and falling edges",
             "against phase 0's source, and each node's level is its mean over that period (V). Tail B moves",
             "into a code from below and tail A from above.", ""]
    for corner, changes in corners.items():
        lines += [corner, "-" * len(corner), ""]
        header = ["period"] + list(CHANGES) + ["gap, code 5", "gap, code 29"]
        found = gaps(changes)
        rows = [[str(k + 1)] + [f"{changes[name]['phase'][k]:.2f}" for name in CHANGES]
                + [f"{found['5'][k]:+.2f}", f"{found['29'][k]:+.2f}"] for k in range(PERIODS)]
        lines += table_rst(f"phase (deg), {corner}", header, rows)
        for name in CHANGES:
            levels = changes[name]["levels"]
            header = ["period"] + list(levels)
            rows = [[str(k + 1)] + [f"{levels[label][k]:.3f}" for label in levels] for k in range(PERIODS)]
            lines += table_rst(f"code {name}, {corner}", header, rows)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, holding direction/CORNER")
    parser.add_argument("output", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    args = parser.parse_args()
    corners = {}
    for folder in sorted((args.spec / "direction").iterdir()):
        print(f"reading {folder}")
        corners[folder.name] = record(folder)
    if not corners:
        raise SystemExit(f"no runs under {args.spec / 'direction'}")
    write(corners, args.command, args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        raise SystemExit(f"direction record failed: {error}")
