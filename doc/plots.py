"""Datasheet curves from the ac and noise benches, schematic, at three corners."""

import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = "signoff/cusp.toml"
CORNERS = ("tt", "ss_hot", "ff_hot")
RUNS = "build/signoff/cusp.sim.{bench}/spec/{bench}/{corner}/{name}"


def curves(bench, corner, name):
    """Run one bench at one corner and read the columns that its deck wrote with wrdata."""
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner], check=True,
                   stdout=subprocess.DEVNULL)
    path = RUNS.format(bench=bench, corner=corner, name=name)
    rows = [[float(word) for word in line.split()] for line in open(path) if line.strip()]
    if not rows:
        sys.exit(f"plots.py: {path} holds no data")
    return list(zip(*rows))


def main():
    figure, (gain_axes, s11_axes) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    noise_figure, noise_axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        columns = curves("ac", corner, "ac_curves.txt")
        frequency = [f / 1e9 for f in columns[0]]
        gain_axes.plot(frequency, columns[1], label=corner)
        s11_axes.plot(frequency, columns[3], label=corner)
        columns = curves("noise", corner, "nf_curve.txt")
        noise_axes.plot([f / 1e9 for f in columns[0]], columns[1], label=corner)
    for axes, limit, label in ((gain_axes, 14, "differential gain (dB)"),
                               (s11_axes, -8, "S11 (dB)"), (noise_axes, 5, "noise figure (dB)")):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axes.axvspan(0.4, 0.96, color="grey", alpha=0.1)
        axes.set_ylabel(label)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=8)
    s11_axes.set_xlabel("frequency (GHz)")
    noise_axes.set_xlabel("frequency (GHz)")
    figure.suptitle("schematic, signoff sim ac", fontsize=9)
    noise_figure.suptitle("schematic, signoff sim noise, 290 K source", fontsize=9)
    figure.tight_layout()
    noise_figure.tight_layout()
    figure.savefig(os.path.join("doc", "gain_s11.png"), dpi=90)
    noise_figure.savefig(os.path.join("doc", "noise_figure.png"), dpi=90)


if __name__ == "__main__":
    main()
