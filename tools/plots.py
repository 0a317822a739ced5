#!/usr/bin/env python3
#-----------------------------------------------------------------
# plots.py  datasheet curves from testbench runs and model records
#-----------------------------------------------------------------
"""Draw the datasheet's settling, loop-gain and SFDR spectrum curves."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import sfdr  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold")

# hold edges and final-value times of the settle testbench, in s
HOLDS = ((250.05e-9, 595e-9, "positive step"), (350.05e-9, 795e-9, "negative step"))

SAMPLE_RATE    = 10e6
SPECTRUM_FLOOR = -160.0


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


def spectrum_plot(record, out, cycles):
    try:
        samples = sfdr.load_samples(record)
    except sfdr.SfdrError as error:
        sys.exit(f"plots: {error}")
    try:
        result = sfdr.measure(samples, cycles)
    except sfdr.SfdrError as error:
        sys.exit(f"plots: {record}: {error}")
    n = result.n
    frequency = np.arange(result.spectrum_dbc.size) * SAMPLE_RATE / n / 1e6
    level = np.maximum(result.spectrum_dbc, SPECTRUM_FLOOR)

    figure, axis = plt.subplots(figsize=(8, 3.6))
    axis.plot(frequency[1:], level[1:], color="tab:blue", linewidth=0.7)
    bottom = max(SPECTRUM_FLOOR, 10 * np.floor(level[1:].min() / 10))
    axis.set_xlim(0, SAMPLE_RATE / 2e6)
    axis.set_ylim(bottom, 10)

    # fundamental and largest spur
    marks = ((result.fundamental_bin, "fundamental", "tab:green"),
             (result.spur_bin, "largest spur", "tab:red"))
    for index, name, colour in marks:
        tone, dbc = frequency[index], level[index]
        axis.plot(tone, dbc, "o", color=colour, markersize=5)
        right = tone > 0.35 * SAMPLE_RATE / 1e6
        axis.annotate(f"{name}\n{dbc:.1f} dBc at {tone:.3f} MHz", (tone, dbc),
                      xytext=(-8 if right else 8, -4), textcoords="offset points",
                      ha="right" if right else "left", va="top", fontsize=8)
    axis.axhline(result.spur_dbc, color="tab:red", linestyle="--", linewidth=0.6)

    cycles_text = f", {cycles} cycles" if cycles is not None else ""
    axis.set_title(f"SFDR {result.sfdr_db:.1f} dB  (model, {n} samples{cycles_text}, "
                   f"fs {SAMPLE_RATE / 1e6:g} MHz)", fontsize=10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.grid(True, linewidth=0.3)
    figure.text(0.01, 0.01, f"{record.name}, drawn by tools/plots.py --spectrum",
                fontsize=7, color="#404040")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out, dpi=100, metadata={"Software": "tools/plots.py",
                                           "Description": f"Generated from {record.name}"})
    plt.close(figure)
    print(f"{out}: SFDR {result.sfdr_db:.2f} dB, spur at bin {result.spur_bin}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=pathlib.Path("build/plots/spec"))
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/img"))
    parser.add_argument("--spectrum", type=pathlib.Path, metavar="RECORD",
                        help="draw only the SFDR spectrum of a held-output record")
    parser.add_argument("--cycles", type=int, help="input cycles in the record")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    if args.spectrum:
        spectrum_plot(args.spectrum, args.out / "sfdr_spectrum.png", args.cycles)
        return
    settle_plot(args.runs, args.out / "settle.png")
    loop_plot(args.runs, args.out / "loop_gain.png")


if __name__ == "__main__":
    main()
