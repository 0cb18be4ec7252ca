"""Datasheet plots"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.rotate import CODES, windows  # noqa: E402
from meas.startup import HOLD, REFERENCE, SETTLE_AFTER, SUPPLY_READY  # noqa: E402
from meas.waves import MeasureError, read_table, read_values  # noqa: E402

LIMITS = ROOT / "signoff" / "privane.limits.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
WAVE_CODE = 8
WAVE_PERIODS = 3
DPI = 100
MAX_BYTES = 150_000


def read_codes(path):
    """Code, phase, error, swing and duty from the table that meas.rotate prints into post.log."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 5 and re.fullmatch(r"\d+", words[0]):
            rows.append([float(word) for word in words])
    if len(rows) != CODES:
        raise MeasureError(f"{path} holds {len(rows)} code rows, not {CODES}")
    codes, phase, error, swing, duty = np.array(rows).T
    return {"code": codes.astype(int), "phase": phase, "error": error, "swing": swing, "duty": duty}


def row_limit(name, bound):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


def caption(figure, source, run):
    figure.text(0.01, 0.01, f"{source}\nfrom: {run}", fontsize=7, color="0.3", ha="left", va="bottom")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise SystemExit(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


def per_code_plot(spec, run, out, column, label, name, limit=None):
    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for corner in CORNERS:
        codes = read_codes(spec / "rotate" / corner / "post.log")
        axes.plot(codes["code"], codes[column], "o-", markersize=3, linewidth=1, color=COLORS[corner], label=corner)
    if limit is not None:
        axes.axhline(limit, color="0.3", linestyle=":", linewidth=1, label="limit")
    axes.set_xlabel("code")
    axes.set_ylabel(label)
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xticks(range(0, CODES, 4))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, ncol=len(CORNERS) + 1, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    caption(figure, "rotate bench, plain run at each corner", run)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    save(figure, out / name)


def output_plot(spec, run, out):
    folder = spec / "rotate" / "tt"
    schedule = read_values(folder / "schedule.txt", ("first", "code", "period"))
    table = read_table(folder / "rotate.dat", ("v(out_p)", "v(out_n)"))

    # take the last periods of the code's window, where it has settled
    period = schedule["period"]
    stop = windows(schedule["first"], schedule["code"])[WAVE_CODE][1]
    start = stop - WAVE_PERIODS * period
    inside = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"{folder / 'rotate.dat'} ends before code {WAVE_CODE} has settled")
    time = 1e12 * (table["time"][inside] - start)
    positive, negative = table["v(out_p)"][inside], table["v(out_n)"][inside]

    figure, (single, difference) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2))
    single.plot(time, positive, color="tab:blue", linewidth=1.2, label="out_p, tt")
    single.plot(time, negative, color="tab:orange", linewidth=1.2, label="out_n, tt")
    single.set_ylabel("single-ended (V)")
    difference.plot(time, 1e3 * (positive - negative), color="tab:blue", linewidth=1.2, label="out_p - out_n, tt")
    difference.set_ylabel("differential (mV)")
    difference.set_xlabel(f"time in the last {WAVE_PERIODS} periods of code {WAVE_CODE} (ps)")
    for axes in (single, difference):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, ncol=2, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    caption(figure, "rotate bench, plain run at tt, at the sampler input pair", run)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "output_waveform.png")


def ramp_of(folder):
    match = re.fullmatch(r"tt_ramp_us_([\d.]+)", folder.name)
    return float(match[1]) if match else None


def startup_plot(spec, run, out):
    folders = sorted((folder for folder in (spec / "startup").glob("tt_ramp_us_*") if ramp_of(folder) is not None), key=ramp_of)
    if len(folders) < 2:
        raise MeasureError(f"{spec / 'startup'} holds {len(folders)} plain tt runs over ramp_us, not two")

    figure, panels = plt.subplots(1, len(folders), figsize=(7.0, 3.6))
    for axes, folder in zip(panels, folders):
        table = read_table(folder / "startup.dat", ("v(vdda)", REFERENCE))
        time = 1e6 * table["time"]
        ready = time[np.argmax(table["v(vdda)"] >= SUPPLY_READY - 1e-6)]

        # shade the span that the settle check watches
        watched = axes.axvspan(ready + 1e6 * SETTLE_AFTER, ready + 1e6 * (SETTLE_AFTER + HOLD), color="0.9", label="settle check")
        current, = axes.plot(time, 1e6 * table[REFERENCE], color="tab:blue", linewidth=1.2, label="reference, tt")
        axes.set_xlim(0, ready + 1e6 * (SETTLE_AFTER + HOLD + 1e-6))
        axes.set_xlabel("time (us)")
        axes.set_ylabel("reference current (uA)")
        axes.set_title(f"ramp_us = {ramp_of(folder):g}", fontsize=9)
        axes.grid(alpha=0.3)

        supply_axes = axes.twinx()
        supply, = supply_axes.plot(time, table["v(vdda)"], color="tab:gray", linewidth=1, linestyle="--", label="vdda, tt")
        supply_axes.set_ylabel("vdda (V)")
        axes.legend(handles=[current, supply, watched], fontsize=7, loc="lower right")
    caption(figure, "startup bench, plain runs at tt", run)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    save(figure, out / "startup_current.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the run tables of a sign-off run.")
    parser.add_argument("spec", nargs="?", default="build/signoff/privane/spec", type=Path, help="the run's spec folder")
    parser.add_argument("--out", default="doc", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", default="signoff run signoff/privane.toml", help="the command that made the runs, for the captions")
    options = parser.parse_args()
    if not options.spec.is_dir():
        sys.exit(f"{options.spec} is missing: run the sign-off first, or name the spec folder of a run")

    try:
        per_code_plot(options.spec, options.run, options.out, "error", "phase error (deg)", "phase_error.png")
        per_code_plot(options.spec, options.run, options.out, "swing", "differential output swing (mVpp)", "output_swing.png",
                      row_limit("swing", "min"))
        output_plot(options.spec, options.run, options.out)
        startup_plot(options.spec, options.run, options.out)
    except MeasureError as error:
        sys.exit(f"cannot draw the plots: {error}")


if __name__ == "__main__":
    main()
