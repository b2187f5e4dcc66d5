# ==========================================================================
# model.py    Model fitted from the blocks against the whole chain
# ==========================================================================

import json
import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import model, rf
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TRIM_SWEEP, Testbench

CHAIN = ["benches/parts/lna_testbench.spice", "benches/parts/drive_kick.spice"]
TANK = ["benches/parts/ai_testbench.spice", "benches/parts/drive_kick.spice"]
GM = ["benches/parts/gm_testbench.spice", "benches/parts/drive_kick.spice"]

# The AI's loss falls with frequency, so L, R and C are fitted near the peak.
FIT_SPAN = 0.15


def ac(simulator, sweep, *vectors):
    start, stop, points = sweep
    simulator.command(f"ac lin {points:d} {start:g} {stop:g}")
    frequency = np.real(simulator.vector("frequency"))
    found = [simulator.vector(name) for name in vectors]
    simulator.command("destroy all")
    return (frequency, *found)


def near_peak(frequency, z):
    centre = frequency[int(np.argmax(np.abs(z)))]
    return (frequency >= (1 - FIT_SPAN) * centre) & (frequency <= (1 + FIT_SPAN) * centre)


def fit_blocks(simulator, code, sweep=TRIM_SWEEP):
    """The model card at the bench's corner and code, from lna_ai with lna_dac
    and its load at X, and from the fixture, lna_input and lna_gain."""

    # admittance at X and the follower's gain, driven by a current into X
    tank = Testbench.from_environment(simulator, TANK, extra=["IPROBE 0 X dc 0 ac 0"])
    tank.at_corner(code)
    simulator.command("alter @v1[acmag]=0")
    simulator.command("alter @iprobe[acmag]=1")
    frequency, z, out = ac(simulator, sweep, "v(x)", "v(rfout)")
    band = near_peak(frequency, z)
    fitted_tank = model.fit_tank(frequency[band], 1 / z[band])
    av = float(np.abs(out / z)[int(np.argmax(np.abs(z)))])

    # current into a held X per volt behind the 50 ohm port
    stage = Testbench.from_environment(simulator, GM)
    stage.at_corner(code)
    frequency_gm, current = ac(simulator, sweep, "i(vx)")
    lowpass = model.fit_lowpass(frequency_gm[band], current[band])

    values = model.parameters(fitted_tank, lowpass, av, tank.vdd, tank.temp)
    return values, fitted_tank, lowpass


def model_peak(simulator, values, temp, sweep=TRIM_SWEEP):
    simulator.load(model.deck(values, temp))
    start, stop, points = sweep
    simulator.command(f"sp lin {points:d} {start:g} {stop:g}")
    found = rf.peak(np.real(simulator.vector("frequency")), simulator.vector("s_2_1"))
    simulator.command("destroy all")
    return found


def main():
    simulator = Simulator()
    if not simulator.osdi:
        raise SystemExit("no compiled model: [spice] osdi names none")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # production trim and the chain's peak at the corner
    chain = Testbench.from_environment(simulator, CHAIN)
    code, _ = chain.trim()
    chain.at_corner(code)
    transistors = chain.s21_peak(*TRIM_SWEEP)
    print(f"trim_code = {code}")
    print(f"chain_peak_db = {transistors.value_db:.3f}")
    print(f"chain_peak_ghz = {transistors.frequency / 1e9:.4f}")

    # blocks, then the model
    values, tank, lowpass = fit_blocks(simulator, code)
    behavioural = model_peak(simulator, values, chain.temp)
    with open(folder / "model_card.json", "w") as card:
        json.dump({"code": code, **values}, card, indent=1)

    print(f"tank_fit_error = {tank.error:.4f}")
    print(f"gm_fit_error = {lowpass.error:.4f}")
    print(f"model_peak_db = {behavioural.value_db:.3f}")
    print(f"model_peak_ghz = {behavioural.frequency / 1e9:.4f}")
    if transistors.at_edge or behavioural.at_edge:
        raise SystemExit("a peak lies on the edge of the sweep")
    print(f"peak_error_db = {abs(behavioural.value_db - transistors.value_db):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
