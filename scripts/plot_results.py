#!/usr/bin/env python3
# ==========================================================================
# plot_results.py    Datasheet plots from a sign-off run of sparam
# ==========================================================================

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna_measure import rf

CORNERS = ("tt", "ss_cold", "ff_hot")


def read_peaks(path):
    """Codes and peaks that a trim search measured, at least the two it chose between."""
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} codes, at least 2 needed")
    return [int(row["code"]) for row in rows], [float(row["peak_hz"]) for row in rows]


def main():
    parser = argparse.ArgumentParser(description="Plots of S21 and the trim range")
    parser.add_argument("run", type=Path, help="the spec/sparam folder of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    # S21 and S11 at tt with the held code
    network = rf.read_touchstone(args.run / "tt" / "sparam.s2p")
    frequency = network.f / 1e9
    figure, axes = plt.subplots(figsize=(6, 3.6))
    axes.plot(frequency, 20 * np.log10(np.abs(network.s[:, 1, 0])), label="S21")
    axes.plot(frequency, 20 * np.log10(np.abs(network.s[:, 0, 0])), label="S11")
    axes.axvline(2.44, color="grey", linewidth=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(0, 6), title="tt, 1.8 V, 27 C, held code (lna_ai, lna_dac extracted)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.out / "s_parameters_tt.png", dpi=90)

    # S21 peak against code at the trim point
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        codes, peaks = read_peaks(args.run / corner / "trim_peaks.csv")
        axes.plot(codes, np.array(peaks) / 1e9, marker=".", label=corner)
    axes.axhline(2.44, color="grey", linewidth=0.8)
    axes.set(xlabel="trim code", ylabel="S21 peak (GHz)", title="trim point 1.8 V, 27 C (lna_ai, lna_dac extracted)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.out / "trim_range.png", dpi=90)


if __name__ == "__main__":
    main()
