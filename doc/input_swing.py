"""Input swing record"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.rotate import SETTLE_DEG  # noqa: E402
from meas.waves import MeasureError, crossings, read_table  # noqa: E402

LIMITS = ROOT / "signoff" / "privane.limits.toml"
FOLDER = re.compile(r"tt_amplitude_(?P<amplitude>[\d.e-]+)_edge_(?P<edge>[\d.]+)p")
FIGURES = ("codes_ok", "max_error_deg", "swing_min_mvpp", "swing_spread_db", "idd_ma", "settle_deg")


def rotate_rows():
    """The rows that judge a figure of the rotate bench, with their limits."""
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return [row for row in rows if row["figure"].startswith("rotate.") and not row.get("stretch")]


def read_figures(path):
    figures = {}
    if path.is_file():
        for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()):
            figures[name] = float(value)
    return figures


def failure(folder):
    """The last line that says why a run gave no figures."""
    for name in ("post.log", "run.log"):
        path = folder / name
        if path.is_file():
            lines = [line for line in path.read_text().splitlines() if re.search(r"(?i)measurement failed|^\s*error", line)]
            if lines:
                return lines[-1].strip()
    return "no figures and no message"


def drawn_input(table):
    """Amplitude a side (mVpp) and 10 to 90 % edge (ps) of phase 0 as the deck drew it."""
    time, side = table["time"], table["v(xphase0.src_p)"]
    difference = side - table["v(xphase0.src_n)"]
    settled = time > 1e-9
    swing = np.max(side[settled]) - np.min(side[settled])
    peak = np.max(np.abs(difference[settled]))
    low = crossings(time, difference, -0.8 * peak, rising=True)
    high = crossings(time, difference, 0.8 * peak, rising=True)
    low = low[(low > 1e-9) & (low < high[-1])] if len(high) else low[:0]
    if len(low) == 0:
        raise MeasureError("no whole rising edge of phase 0")
    rise = high[np.searchsorted(high, low)] - low
    return 1e3 * swing, 1e12 * float(np.median(rise))


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def collect(spec, rows):
    runs = []
    for folder in sorted((spec / "rotate").iterdir()):
        match = FOLDER.fullmatch(folder.name)
        if not match:
            continue
        run = {"amplitude": float(match["amplitude"]), "edge": float(match["edge"]),
               "figures": read_figures(folder / "post.log")}
        record = folder / "rotate.dat"
        run["input_mvpp"], run["input_edge_ps"] = (None, None)
        # read back the input unless the run broke off before writing a whole record
        try:
            run["input_mvpp"], run["input_edge_ps"] = drawn_input(read_table(record, ("v(xphase0.src_p)", "v(xphase0.src_n)")))
        except MeasureError:
            pass
        if all(name in run["figures"] for name in FIGURES):
            run["failed"] = [row["name"] for row in rows if not holds(row, run["figures"][row["figure"].split(".", 1)[1]])]
            run["note"] = ""
        else:
            run["failed"] = ["no figures"]
            run["note"] = failure(folder)
        runs.append(run)
    if not runs:
        raise SystemExit(f"{spec / 'rotate'} holds no runs over amplitude and edge")
    runs.sort(key=lambda run: (run["edge"], -run["amplitude"]))
    return runs


def margin_of(runs, edge):
    """Smallest amplitude of an edge at which it and every larger amplitude meet all rows, and the run after it."""
    passing = None
    for run in sorted((run for run in runs if run["edge"] == edge), key=lambda run: -run["amplitude"]):
        if run["failed"]:
            return passing, run
        passing = run["amplitude"]
    return passing, None


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def mvpp(amplitude):
    return f"{2e3 * amplitude:g} mVpp"


def conclusion(runs):
    edges = sorted({run["edge"] for run in runs})
    lines, floors = [], []
    for edge in edges:
        passing, failing = margin_of(runs, edge)
        floors.append(passing)
        if passing is None:
            lines.append(f"With the {edge:g} ps edge, a row fails even at {mvpp(failing['amplitude'])} a side.")
        elif failing is None:
            lines.append(f"With the {edge:g} ps edge, every row holds down to {mvpp(passing)} a side, the smallest input that was run.")
        else:
            lines.append(f"With the {edge:g} ps edge, every row holds down to {mvpp(passing)} a side, "
                         f"and the {' and '.join(failing['failed'])} row{'s' * (len(failing['failed']) > 1)} "
                         f"fail{'s' * (len(failing['failed']) == 1)} at {mvpp(failing['amplitude'])}.")
    lines.append("")
    if None in floors:
        lines.append("No amplitude that was run meets every row with every edge.")
    else:
        floor = max(floors)
        lines.append(f"So every row of the rotate bench holds at tt for inputs of {mvpp(floor)} a side "
                     f"({mvpp(2 * floor)} differential) or more, with each edge that was run "
                     f"({', '.join(f'{edge:g}' for edge in edges)} ps).")
    return lines


def write(path, runs, rows, command):
    header = ["Amplitude a side (mVpp)", "edge (ps)", "Read back (mVpp)", "Read back 10-90 % (ps)", "codes_ok",
              "max_error_deg", "swing_min_mvpp", "swing_spread_db", "idd_ma", "settle_deg", "Rows failed"]
    table = []
    for run in runs:
        figures = run["figures"]
        table.append([f"{2e3 * run['amplitude']:g}", f"{run['edge']:g}", cell(run["input_mvpp"], 0), cell(run["input_edge_ps"], 1),
                      cell(figures.get("codes_ok"), 0), cell(figures.get("max_error_deg"), 2),
                      cell(figures.get("swing_min_mvpp"), 1), cell(figures.get("swing_spread_db"), 3),
                      cell(figures.get("idd_ma"), 2), cell(figures.get("settle_deg"), 2),
                      ", ".join(run["failed"]) or "none"])
    failed = [run for run in runs if run["note"]]

    lines = ["Input swing", "===========", "",
             "Each of the eight clock phases reaches Privane as a CML pair through 100 ohm and 30 fF of wire on each",
             "side. In sign-off each side swings 200 mVpp with 40 ps edges. This record gives the smallest input at",
             "which every row of the rotate bench still holds, so that you can budget the clock distribution.", "",
             "How it was run", "--------------", "",
             "The rotate bench was run at tt without mismatch, with the input amplitude and edge set through ``--at``",
             "and every other condition as in sign-off. ``make input-swing`` runs the sweep, at most two runs at once,",
             "and writes this record from its tables::", "", f"    {command}", "",
             "The interpolator core is its extracted layout and the other blocks are their schematics, as in sign-off.",
             "The bench's ``amplitude`` parameter is the peak of one side (0.1 V by default). The table gives it peak",
             "to peak on each side, so the differential swing is twice that. The ``edge`` parameter is the linear edge",
             "that the bench's tanh-shaped source stands in for. At 5 GHz this shape tends to a sine as the edge grows,",
             "so its 10 to 90 % time falls short of 0.8 of the edge at 60 and 80 ps. The two read-back columns are",
             "measured on phase 0 in each run's ``rotate.dat``, and they show that ``--at`` reached the deck.", "",
             "The rows of the rotate bench and their limits are:", ""]
    for row in rows:
        lines.append(f"* ``{row['name']}``, ``{row['figure']}`` {limit_text(row)}")
    lines += ["", f"The bench also fails a run in which any code's last two periods differ by more than {SETTLE_DEG:g} deg",
              "(``settle_deg``). In sign-off the ``phase_error`` row is judged on mismatch samples. Here",
              "``max_error_deg`` comes from the plain run alone, so this record does not show the mismatch margin at",
              "small inputs.", "",
              "Results", "-------", ""]
    lines += rst_table(header, table)
    lines += [""]
    for run in failed:
        lines.append(f"The run at {mvpp(run['amplitude'])} with the {run['edge']:g} ps edge gave no figures: {run['note']}")
    lines += [""] * bool(failed)
    lines += conclusion(runs)
    lines += ["", "Only tt was run. The slow_cold and fast_hot corners and the mismatch samples were not run at reduced",
              "input. The output swing has the least margin at slow_cold, so expect the swing row to fail there at a",
              "larger input than at tt."]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def rst_table(header, rows):
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda words: "  ".join(word.ljust(width) for word, width in zip(words, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule]


def main():
    parser = argparse.ArgumentParser(description="Write the input swing record from a sweep of the rotate bench.")
    parser.add_argument("spec", nargs="?", default="build/input_swing/spec", type=Path, help="the sweep's spec folder")
    parser.add_argument("--out", default="doc/input_swing.rst", type=Path)
    parser.add_argument("--command", required=True, help="the command that made the sweep, for the record")
    options = parser.parse_args()
    if not (options.spec / "rotate").is_dir():
        sys.exit(f"{options.spec / 'rotate'} is missing: run the sweep first")

    rows = rotate_rows()
    runs = collect(options.spec, rows)
    for run in runs:
        print(f"amplitude {2e3 * run['amplitude']:g} mVpp, edge {run['edge']:g} ps: "
              f"{'rows failed: ' + ', '.join(run['failed']) if run['failed'] else 'every row holds'}")
    write(options.out, runs, rows, options.command)


if __name__ == "__main__":
    main()
