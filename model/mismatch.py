"""Phase-error yield of the model over mismatch draws of the pair instances."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model import parameters, phasor

LIMIT_DEG = 4.0
AREA_SIGMA = 0.1
INSTANCES = 4
SAMPLES_PER_RUN = 8


def worst_errors(values, areas):
    """Worst code's error, common offset removed, for each draw of instance areas."""
    turns = phasor.area_turns_deg(areas, values["area_sensitivity_deg"])
    branches = phasor.turn_branches(parameters.branches(values), turns)
    phases = phasor.output_phases(branches, parameters.split(values), parameters.buffer(values))
    return np.max(np.abs(phasor.grid_error(phases)), axis=-1)


def draw_worst(values, draws, seed, chunk=10000):
    """Worst errors over draws in chunks. Each instance's area is 1 plus a normal draw of 10 %."""
    generator = np.random.default_rng(seed)
    worst = []
    for start in range(0, draws, chunk):
        count = min(chunk, draws - start)
        areas = 1.0 + AREA_SIGMA * generator.standard_normal((count, phasor.BRANCHES, 2, INSTANCES))
        worst.append(worst_errors(values, areas))
        print(f"  {start + count} draws", flush=True)
    return np.concatenate(worst)


def summary(worst, nominal):
    groups = worst[: len(worst) // SAMPLES_PER_RUN * SAMPLES_PER_RUN].reshape(-1, SAMPLES_PER_RUN).max(axis=1)
    return {"nominal_deg": nominal, "mean_deg": float(np.mean(worst)),
            "p99_deg": float(np.percentile(worst, 99)), "p99_9_deg": float(np.percentile(worst, 99.9)),
            "largest_deg": float(np.max(worst)), "yield_pct": 100.0 * float(np.mean(worst <= LIMIT_DEG)),
            "median_worst_of_8_deg": float(np.median(groups))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path, help="model bench run folders, one a corner")
    parser.add_argument("--draws", type=int, default=100000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--table", type=Path)
    args = parser.parse_args()

    rows = []
    for folder in args.runs:
        try:
            values = parameters.read_parameters(folder / "parameters.csv")
        except parameters.ParameterError as error:
            print(f"model yield failed: {error}", file=sys.stderr)
            sys.exit(1)
        print(f"{folder.name}: {args.draws} draws, seed {args.seed}", flush=True)
        nominal = float(np.max(np.abs(phasor.grid_error(phasor.output_phases(
            parameters.branches(values), parameters.split(values), parameters.buffer(values))))))
        rows.append((folder.name, values["area_sensitivity_deg"], summary(draw_worst(values, args.draws, args.seed), nominal)))

    header = ["corner", "area_sensitivity_deg", *rows[0][2]]
    lines = [",".join(header)] + [",".join([name, f"{sensitivity:.4g}", *(f"{v:.4g}" for v in figures.values())])
                                  for name, sensitivity, figures in rows]
    print("\n".join(lines))
    if args.table:
        args.table.parent.mkdir(parents=True, exist_ok=True)
        args.table.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
