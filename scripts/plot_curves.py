#!/usr/bin/env python3
# ==========================================================================
# plot_curves.py    Datasheet curves at the five locked corners
# ==========================================================================

import argparse
import csv
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna_measure import rf

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold")
SOURCE = "make curves, lna_ai and lna_dac extracted, other blocks schematic"
SIZE = (6, 3.6)
DPI = 90


def read_table(path, columns):
    """Named columns of a CSV file as float arrays, refused if empty."""
    with open(path) as table:
        rows = list(csv.DictReader(table))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    missing = [name for name in columns if name not in rows[0]]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    return [np.array([float(row[name]) for row in rows]) for name in columns]


def conditions(path="signoff/corners.toml"):
    with open(path, "rb") as source:
        corners = tomllib.load(source)["corner"]
    return {corner["name"]: f"{corner['name']}, {corner['vdd']:g} V, {corner['temp']:g} C" for corner in corners}


def held_code(log):
    for line in Path(log).read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "trim_code":
            return int(value)
    raise ValueError(f"{log} names no trim_code")


def finish(figure, axes, title, path, source=SOURCE):
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="S21, S11, NF and trim curves at the locked corners")
    parser.add_argument("runs", type=Path, help="folder holding one signoff sim run per corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()

    labels = conditions()
    folders = {corner: args.runs / corner / "spec" / "curves" / corner for corner in CORNERS}
    codes = {corner: held_code(folders[corner] / "command.log") for corner in CORNERS}

    # S21 and S11, held code
    networks = {corner: rf.read_touchstone(folders[corner] / "sparam.s2p") for corner in CORNERS}
    for name, row, column in (("s21", 1, 0), ("s11", 0, 0)):
        figure, axes = plt.subplots(figsize=SIZE)
        for corner in CORNERS:
            network = networks[corner]
            inside = network.f <= 6e9
            axes.plot(network.f[inside] / 1e9, rf.db(network.s[inside, row, column]),
                      label=f"{labels[corner]}, code {codes[corner]}")
        axes.axvline(2.44, color="grey", linewidth=0.8)
        axes.set(xlabel="frequency (GHz)", ylabel=f"|{name.upper()}| (dB)", xlim=(0, 6))
        finish(figure, axes, f"{name.upper()} at each corner's own vdd and temp, held code",
               args.out / f"{name}_corners.png")

    # noise figure, 290 K source
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        frequency, figures = read_table(folders[corner] / "nf.csv", ("frequency_hz", "nf_db"))
        axes.plot(frequency / 1e9, figures, label=f"{labels[corner]}, code {codes[corner]}")
    axes.axvline(2.44, color="grey", linewidth=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", xlim=(0.5, 5))
    finish(figure, axes, "Noise figure against a 290 K source, held code", args.out / "nf_corners.png")

    # S21 peak against code, trim point
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        code, peak = read_table(folders[corner] / "trim_curve.csv", ("code", "peak_hz"))
        line, = axes.plot(code, peak / 1e9, marker=".", label=f"{corner}, held code {codes[corner]}")
        held = int(np.flatnonzero(code == codes[corner])[0])
        axes.plot(code[held], peak[held] / 1e9, marker="o", markersize=7, fillstyle="none",
                  color=line.get_color())
    axes.axhline(2.44, color="grey", linewidth=0.8)
    axes.text(0.5, 2.44, "2.44 GHz", va="bottom", fontsize=8, color="grey")
    axes.set(xlabel="trim code", ylabel="S21 peak (GHz)", xlim=(0, 31))
    finish(figure, axes, "S21 peak at the trim point (1.8 V, 27 C), process and RC of each corner",
           args.out / "trim_curves.png")


if __name__ == "__main__":
    main()
