# ==========================================================================
# model_records.py    Trim table, supply and temperature grid, compression
# ==========================================================================

import csv
import json
import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import compression, model, rf, transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import CODES, TARGET_HZ, TRIM_SWEEP, Testbench

# fine grid on the model, and the grid of the specification on both
GRID_VDD = np.round(np.arange(1.70, 1.9001, 0.01), 3)
GRID_TEMP = np.arange(-20, 86, 5)
CHECK_VDD = (1.7, 1.8, 1.9)
CHECK_TEMP = (-20, 27, 85)

# tone levels, dBm available from the 50 ohm port
BLOCK_DBM = np.array([-45, -41, -35, -31, -28, -25, -22, -19, -16], dtype=float)
MODEL_DBM = np.arange(-45.0, -4.5, 1.0)
SETTLE = 200e-9
WINDOW = 40 / TARGET_HZ


def write(path, header, rows):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(header)
        writer.writerows(rows)


def model_s21_at(simulator, values, temp, f0=TARGET_HZ):
    simulator.load(model.deck(values, temp))
    simulator.command(f"sp lin 1 {f0:g} {f0:g}")
    value = rf.db(simulator.vector("s_2_1")[0])
    simulator.command("destroy all")
    return value


def model_compression(simulator, values, temp):
    """Output power at each level of MODEL_DBM, one settled tone a run."""
    output = []
    for level in MODEL_DBM:
        simulator.load(model.deck(values, temp, tone=float(model.available_volts(level))))
        simulator.command("save v(p2)")
        simulator.command(f"tran 10p {SETTLE:g} 0 20p")
        time = np.real(simulator.vector("time"))
        amplitude = transient.tone_amplitude(time, np.real(simulator.vector("v(p2)")),
                                             TARGET_HZ, SETTLE - WINDOW, SETTLE)
        output.append(compression.dbm_from_peak_volts(amplitude, 50))
        simulator.command("destroy all")
    return np.array(output)


def main():
    simulator = Simulator()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # production trim on the transistors
    chain, code = model.trimmed_chain(simulator)
    vnom, tnom = chain.trim_vdd, chain.trim_temp

    # chain peak at every code at the trim point
    chain_peaks = {}
    for index, each in enumerate(CODES):
        if index == 0:
            chain.at_trim_point(each)
        else:
            chain.switch_code(each)
        chain_peaks[each] = chain.s21_peak(*TRIM_SWEEP)

    # model card at every code at the trim point
    blocks = model.Blocks(simulator, TRIM_SWEEP)
    tanks = blocks.tank(list(CODES), vnom, tnom)
    lowpass = blocks.gm(vnom, tnom, tanks[code][2])
    model_peaks = {}
    for each in CODES:
        tank, av, _ = tanks[each]
        values = model.parameters(tank, lowpass, av, vnom, tnom)
        model_peaks[each] = model.model_peak(simulator, values, tnom, TRIM_SWEEP)
    write(folder / "trim_table.csv",
          ["code", "model_peak_hz", "model_peak_db", "chain_peak_hz", "chain_peak_db"],
          [[each, f"{model_peaks[each].frequency:.6e}", f"{model_peaks[each].value_db:.3f}",
            f"{chain_peaks[each].frequency:.6e}", f"{chain_peaks[each].value_db:.3f}"] for each in CODES])
    model_code = min(CODES, key=lambda each: abs(model_peaks[each].frequency - TARGET_HZ))
    print(f"model_trim_code = {model_code}")
    print(f"trim_peak_error_mhz = {max(abs(model_peaks[c].frequency - chain_peaks[c].frequency) for c in CODES) / 1e6:.1f}")
    print(f"trim_peak_error_db = {max(abs(model_peaks[c].value_db - chain_peaks[c].value_db) for c in CODES):.3f}")

    # drift at the held code, from five block fits
    cards = {}
    for vdd, temp in [(vnom, tnom), (1.7, tnom), (1.9, tnom), (vnom, -20), (vnom, 85)]:
        cards[(vdd, temp)], _, _ = blocks.card(code, vdd, temp)
    drifting = {**cards[(vnom, tnom)], **model.fit_drift(cards, vnom, tnom)}
    with open(folder / "model_card.json", "w") as card:
        json.dump({"code": code, **drifting}, card, indent=1)

    # S21 at 2.44 GHz on the model's fine grid
    rows = []
    for vdd in GRID_VDD:
        for temp in GRID_TEMP:
            rows.append([f"{vdd:.2f}", temp, f"{model_s21_at(simulator, {**drifting, 'vdd': vdd}, temp):.3f}"])
    write(folder / "s21_grid.csv", ["vdd", "temp", "model_s21_db"], rows)
    print(f"grid_s21_min_db = {min(float(row[2]) for row in rows):.3f}")

    # the same figure on the transistors at the specification's grid
    chain = Testbench.from_environment(simulator, model.CHAIN_PARTS)
    transistors = {}
    for vdd in CHECK_VDD:
        for temp in CHECK_TEMP:
            chain.set_point(vdd, temp, code)
            _, s = chain.sparameters(TARGET_HZ, TARGET_HZ, 1)
            transistors[(vdd, temp)] = rf.db(s["s_2_1"][0])
            simulator.command("destroy all")
    rows, errors = [], []
    for (vdd, temp), measured in transistors.items():
        behavioural = model_s21_at(simulator, {**drifting, "vdd": vdd}, temp)
        errors.append(behavioural - measured)
        rows.append([vdd, temp, f"{behavioural:.3f}", f"{measured:.3f}"])
    write(folder / "s21_check.csv", ["vdd", "temp", "model_s21_db", "chain_s21_db"], rows)
    print(f"grid_error_db = {max(abs(error) for error in errors):.3f}")

    # compression: isat from the gm stage's blocks, then the model's curve
    isat, amplitudes, currents = blocks.saturation(chain.vdd, chain.temp, BLOCK_DBM, stop=SETTLE, window=WINDOW)
    write(folder / "gm_compression.csv", ["source_dbm", "current_a"],
          [[f"{level:.1f}", f"{current:.6e}"] for level, current in zip(BLOCK_DBM, currents)])
    compressing = {**drifting, "isat": isat, "vdd": chain.vdd}
    output = model_compression(simulator, compressing, chain.temp)
    write(folder / "compression.csv", ["input_dbm", "output_dbm"],
          [[f"{level:.1f}", f"{value:.3f}"] for level, value in zip(MODEL_DBM, output)])
    print(f"isat_ma = {isat * 1e3:.4f}")
    print(f"model_ip1db_dbm = {compression.input_p1db(MODEL_DBM, output):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
