#!/usr/bin/env python3
# ==========================================================================
# plot_records.py    Datasheet plots and summary of the model records
# ==========================================================================

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna_measure import compression
from plot_curves import CORNERS, SIZE, conditions, finish, held_code, read_table

SOURCE = "make records, model fitted from lna_ai and lna_dac extracted, other blocks schematic"


def value(log, name):
    for line in Path(log).read_text().splitlines():
        key, _, text = line.partition("=")
        if key.strip() == name:
            return float(text)
    raise ValueError(f"{log} names no {name}")


def main():
    parser = argparse.ArgumentParser(description="Plots and summary of make records")
    parser.add_argument("runs", type=Path, help="folder holding one signoff sim run per corner")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/lna"),
                        help="a whole run of signoff/lna.toml, for the transistors' IP1dB at tt")
    args = parser.parse_args()

    labels = conditions()
    folders = {corner: args.runs / corner / "spec" / "records" / corner for corner in CORNERS}

    # S21 at 2.44 GHz against temperature at three supplies, tt
    vdd, temp, s21 = read_table(folders["tt"] / "s21_grid.csv", ("vdd", "temp", "model_s21_db"))
    check = read_table(folders["tt"] / "s21_check.csv", ("vdd", "temp", "chain_s21_db"))
    figure, axes = plt.subplots(figsize=SIZE)
    for supply in (1.7, 1.8, 1.9):
        on = np.isclose(vdd, supply)
        line, = axes.plot(temp[on], s21[on], label=f"model, {supply:g} V")
        measured = np.isclose(check[0], supply)
        axes.plot(check[1][measured], check[2][measured], "o", fillstyle="none", color=line.get_color(),
                  label=f"transistors, {supply:g} V")
    axes.axhline(11, color="grey", linewidth=0.8)
    axes.set(xlabel="temperature (C)", ylabel="S21 at 2.44 GHz (dB)")
    finish(figure, axes, f"tt, code {held_code(folders['tt'] / 'command.log')} held from the trim at 1.8 V, 27 C",
           args.out / "s21_temperature.png", SOURCE)

    # compression curve, tt
    pin, pout = read_table(folders["tt"] / "compression.csv", ("input_dbm", "output_dbm"))
    ip1db = compression.input_p1db(pin, pout)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(pin, pout - pin, label="model gain")
    axes.axvline(ip1db, color="grey", linewidth=0.8)
    axes.text(ip1db, (pout - pin).min(), f" model IP1dB {ip1db:.1f} dBm", fontsize=8, color="grey")
    p1db_log = args.signoff / "spec" / "p1db" / "tt" / "command.log"
    if p1db_log.is_file():
        measured = value(p1db_log, "ip1db_dbm")
        axes.axvline(measured, color="C3", linewidth=0.8, label=f"transistors, p1db bench, {measured:.1f} dBm")
    else:
        print(f"note: {p1db_log} is missing, so the transistors' IP1dB is not drawn")
    axes.set(xlabel="available input power (dBm)", ylabel="gain (dB)")
    finish(figure, axes, f"{labels['tt']}, held code, settled tone at 2.44 GHz", args.out / "compression.png", SOURCE)

    # summary, one row a corner
    names = ("trim_code", "model_trim_code", "trim_peak_error_mhz", "trim_peak_error_db",
             "grid_s21_min_db", "grid_error_db", "model_ip1db_dbm")
    print("| corner | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for corner in CORNERS:
        log = folders[corner] / "command.log"
        print(f"| {corner} | " + " | ".join(f"{value(log, name):g}" for name in names) + " |")


if __name__ == "__main__":
    main()
