#!/usr/bin/env python3
#-----------------------------------------------------------------
# plots.py  datasheet curves from the settle and loop testbenches
#-----------------------------------------------------------------
"""Draw the datasheet's settling and loop-gain curves from a make plots run."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")

# hold edges and final-value times of the settle testbench, in s
HOLDS = ((250.05e-9, 595e-9, "positive step"), (350.05e-9, 795e-9, "negative step"))


def load(path, columns):
    if not path.is_file():
        sys.exit(f"plots: missing {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 10:
        sys.exit(f"plots: unexpected table in {path}")
    return data


def settle_plot(runs, out):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (edge, final_at, title) in zip(axes, HOLDS):
        for corner in CORNERS:
            data = load(runs / "settle" / corner / "settle_wave.txt", 2)
            time, vout = data[:, 0], data[:, 1]
            final = np.interp(final_at, time, vout)
            window = (time >= edge) & (time <= edge + 50e-9)
            error = np.abs(vout[window] - final)
            axis.semilogy((time[window] - edge) * 1e9, np.maximum(error, 1e-6) * 1e3,
                          label=corner, linewidth=1)
        axis.axhline(1.0, color="black", linestyle="--", linewidth=0.8)
        axis.axvline(40.0, color="black", linestyle=":", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time from clock edge (ns)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("|error| (mV)")
    axes[0].set_ylim(1e-3, 1e3)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def loop_plot(runs, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        data = load(runs / "loop" / corner / "loop_gain.txt", 3)
        gain.semilogx(data[:, 0], data[:, 1], label=corner, linewidth=1)
        phase.semilogx(data[:, 0], data[:, 2], label=corner, linewidth=1)
    gain.axhline(0, color="black", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=pathlib.Path("build/plots/spec"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/img"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    settle_plot(args.runs, args.out / "settle.png")
    loop_plot(args.runs, args.out / "loop_gain.png")


if __name__ == "__main__":
    main()
