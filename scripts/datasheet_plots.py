#!/usr/bin/env python3
"""Datasheet plots: settling waveform and alias rejection over mismatch."""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from columns import read_rows
from settle_fit import WINDOWS, HOLD
from mismatch_summary import samples


def settle_plot(run_folder, label, path):
    """v1 through the five transfer windows of one settle run."""
    rows = read_rows(os.path.join(run_folder, "settle.txt"), 2)
    t = [r[0] * 1e9 for r in rows]
    v = [r[1] for r in rows]
    fig, ax = plt.subplots(figsize=(6.4, 3.2), dpi=90)
    ax.plot(t, v, lw=0.8)
    for w in WINDOWS:
        ax.axvspan(w * 1e9, (w + HOLD) * 1e9, color="0.92")
    ax.set_xlim(WINDOWS[0] * 1e9 - 100, (WINDOWS[-1] + HOLD) * 1e9 + 100)
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("v1, differential (V)")
    ax.set_title("Charge transfer of the five branches, %s" % label, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    print("plots: wrote %s" % path)


def mismatch_plot(values, label, path):
    """Histogram of the alias rejection over fixed-seed mismatch samples."""
    fig, ax = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    ax.hist(values, bins=12, color="0.5", edgecolor="k")
    ax.axvline(40, color="r", lw=1, label="row, 40 dB")
    ax.axvline(45, color="r", lw=1, ls="--", label="stretch, 45 dB")
    ax.set_xlabel("alias rejection at 1.9625 MHz (dB)")
    ax.set_ylabel("samples")
    ax.set_title("%d fixed-seed mismatch samples, %s" % (len(values), label), fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    print("plots: wrote %s" % path)


def main(argv):
    if len(argv) != 5:
        raise SystemExit("usage: datasheet_plots.py SETTLE_RUN_FOLDER SETTLE_LABEL MISMATCH_OUT MISMATCH_LABEL")
    os.makedirs("doc/plots", exist_ok=True)
    settle_plot(argv[1], argv[2], "doc/plots/settle.png")
    mismatch_plot(samples(argv[3], "alias", "rejection_db"), argv[4], "doc/plots/mismatch_alias.png")


if __name__ == "__main__":
    main(sys.argv)
