"""Datasheet curves from the run folders of a recorded signoff run of signoff/cusp.toml."""

import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss_hot", "ff_hot")
SOURCE = "extracted core, signoff run signoff/cusp.toml"


def columns(run, bench, case, name):
    """The numeric columns that a deck wrote with wrdata, or an error naming the file."""
    path = os.path.join(run, "spec", bench, case, name)
    if not os.path.isfile(path):
        sys.exit(f"plots.py: error: no {path}; run 'signoff run signoff/cusp.toml' (make test) first")
    rows = []
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or not words[0][0] in "0123456789-+.":
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                sys.exit(f"plots.py: error: {path} has a line that is not numbers: {line.strip()}")
    if len(rows) < 2:
        sys.exit(f"plots.py: error: {path} holds no curve")
    return list(zip(*rows))


def band(axes, limit, label):
    axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.axvspan(0.4, 0.96, color="grey", alpha=0.1)
    axes.set_ylabel(label)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)


def finish(figure, title, name):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join("doc", name), dpi=90)


def gain_and_match(run):
    figure, (gain_axes, s11_axes) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for number, corner in enumerate(CORNERS):
        for case, style in ((corner, "-"), (f"{corner}_gain_lo_1", ":")):
            data = columns(run, "ac", case, "ac_curves.txt")
            frequency = [f / 1e9 for f in data[0]]
            label = corner if style == "-" else None
            gain_axes.plot(frequency, data[1], color=f"C{number}", linestyle=style, label=label)
            s11_axes.plot(frequency, data[3], color=f"C{number}", linestyle=style, label=label)
    band(gain_axes, 14, "differential gain (dB)")
    band(s11_axes, -8, "S11 (dB)")
    gain_axes.set_xscale("log")
    s11_axes.set_xlabel("frequency (GHz)")
    finish(figure, f"{SOURCE}, bench ac, high gain solid and low gain dotted", "gain_s11.png")


def noise(run):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        data = columns(run, "noise", corner, "nf_curve.txt")
        axes.plot([f / 1e9 for f in data[0]], data[1], label=corner)
    band(axes, 5, "noise figure (dB)")
    axes.set_xlabel("frequency (GHz)")
    finish(figure, f"{SOURCE}, bench noise, 290 K source", "noise_figure.png")


def supply(run):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for number, corner in enumerate(("tt", "ss_hot", "ff_cold")):
        cases = sorted(glob.glob(os.path.join(run, "spec", "psrr", f"{corner}_sample_*")))
        if not cases:
            sys.exit(f"plots.py: error: no psrr mismatch runs at {corner} in {run}")
        for k, case in enumerate(cases):
            data = columns(run, "psrr", os.path.basename(case), "psrr_curves.txt")
            axes.plot([f / 1e9 for f in data[0]], data[1], color=f"C{number}", linewidth=0.5,
                      label=f"{corner}, {len(cases)} samples" if k == 0 else None)
    band(axes, -10, "supply to differential (dB)")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (GHz)")
    finish(figure, f"{SOURCE}, bench psrr, mismatch samples", "supply.png")


def wake(run):
    figure, (cm_axes, logic_axes) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for fc_cyc in (0, 15):
        data = columns(run, "wake", f"tt_fc_cyc_{fc_cyc}", "wake_wave.txt")
        time = [t * 1e6 for t in data[0]]
        cm_axes.plot(time, data[1], color="C0", linestyle="-" if fc_cyc == 0 else ":",
                     label=f"FC_CYC {fc_cyc}")
        for column, lane in ((2, 2), (3, 1), (4, 0)):
            logic_axes.plot(time, [lane * 1.3 + value / 1.8 for value in data[column]],
                            color=f"C{column}", linestyle="-" if fc_cyc == 0 else ":")
    cm_axes.set_ylabel("output common mode (V)")
    cm_axes.grid(True, linewidth=0.3)
    cm_axes.legend(fontsize=8)
    logic_axes.set_yticks([2.6 + 0.5, 1.3 + 0.5, 0.5])
    logic_axes.set_yticklabels(["FC", "CLAMP", "READY"])
    logic_axes.set_xlabel("time (us), EN rises at 0.1 us")
    logic_axes.grid(True, linewidth=0.3)
    finish(figure, "extracted core, bench wake at tt, FC_CYC 0 solid and 15 dotted", "wake.png")


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "signoff", "cusp")
    gain_and_match(run)
    noise(run)
    supply(run)
    wake(run)


if __name__ == "__main__":
    main()
