# ==========================================================================
# model.py    Model fitted from the blocks against the whole chain
# ==========================================================================

import json
import os
import sys
from pathlib import Path


from lna_measure import model
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TRIM_SWEEP


def main():
    simulator = Simulator()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # production trim and the chain's peak at the corner
    chain, code = model.trimmed_chain(simulator)
    chain.at_corner(code)
    transistors = chain.s21_peak(*TRIM_SWEEP)
    print(f"chain_peak_db = {transistors.value_db:.3f}")
    print(f"chain_peak_ghz = {transistors.frequency / 1e9:.4f}")

    # blocks, then the model
    values, tank, lowpass = model.Blocks(simulator, TRIM_SWEEP).card(code, chain.vdd, chain.temp)
    behavioural = model.model_peak(simulator, values, chain.temp, TRIM_SWEEP)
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
