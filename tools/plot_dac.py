#!/usr/bin/env python3
"""Plot the DAC path's full-scale current against the DAC-side terminal voltage, one curve a corner."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import characterise as chz  # noqa: E402


def main(png, runs):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for run in runs:
        corner = os.path.basename(os.path.normpath(run))
        columns = chz.read_columns(os.path.join(run, "dac_path_15.txt"), ["v-sweep", "sink"])
        axes.plot(columns["v-sweep"], columns["sink"] * 1e3, label=corner)
    axes.set_xlim(0, 0.5)
    axes.set_xlabel("DAC-side terminal voltage, V")
    axes.set_ylabel("DAC current, mA")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: plot_dac.py OUT.png RUN_FOLDER...", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1], sys.argv[2:]))
    except chz.CharacteriseError as error:
        print(f"plot_dac: error: {error}", file=sys.stderr)
        sys.exit(1)
