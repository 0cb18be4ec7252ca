"""Jitter spectrum of the model by source, drawn from a model bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib.pyplot as plt

from model import parameters, phasor

COLOURS = {"tail": "tab:blue", "reference": "tab:orange", "load": "tab:green"}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="model bench run folder")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    try:
        values = parameters.read_parameters(args.run / "parameters.csv")
        noise = parameters.read_noise(args.run / "noise.csv")
    except parameters.ParameterError as error:
        print(f"jitter spectrum failed: {error}", file=sys.stderr)
        sys.exit(1)

    # draw each state's densities by source
    frequency = noise["frequency_hz"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True, dpi=90)
    for axis, state in zip(axes, parameters.STATES):
        densities = phasor.jitter_density(parameters.noise_sources(noise), parameters.state(values, state),
                                          values["frequency_hz"])
        parts = phasor.jitter_rms(densities, frequency)
        for source, density in densities.items():
            axis.loglog(frequency, 1e18 * density, color=COLOURS[source],
                        label=f"{source}, {1e15 * parts[source]:.2f} fs")
        axis.set_title(f"{state} code, {1e15 * parts['total']:.1f} fs rms", fontsize=9)
        axis.set_xlabel("offset frequency (Hz)", fontsize=8)
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7)
        axis.tick_params(labelsize=7)
        print(f"{state}: {1e15 * parts['total']:.2f} fs from 1 to 100 MHz", flush=True)
    axes[0].set_ylabel("jitter density (as/rtHz)", fontsize=8)
    if args.title:
        figure.suptitle(args.title, fontsize=8)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
