#!/usr/bin/env python3
"""Plot the terminals, the electrode current and the comparator of one pulse_rc run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402


def main(raw, png):
    names, data = rawfile.read(raw)
    time = data[:, 0] * 1e6
    figure, (terminals, current) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=100)

    terminals.plot(time, data[:, rawfile.column(names, "e0")], label="E0 (active)")
    terminals.plot(time, data[:, rawfile.column(names, "e1")], label="E1 (return)")
    terminals.plot(time, data[:, rawfile.column(names, "xchan.cmp")], label="CMP", linewidth=0.8)
    terminals.set_ylabel("V")
    terminals.legend(loc="upper right", fontsize=8)
    terminals.grid(alpha=0.3)

    current.plot(time, data[:, rawfile.column(names, "vsense")] * 1e3)
    current.set_ylabel("electrode current, mA")
    current.set_xlabel("time, us")
    current.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_pulse.py RAW PNG")
    main(*sys.argv[1:])
