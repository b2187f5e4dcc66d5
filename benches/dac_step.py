# ==========================================================================
# dac_step.py    Smallest step of the trim DAC's current
# ==========================================================================

import sys

import numpy as np

from lna_measure import dac
from lna_measure.ngspice import Simulator
from lna_measure.testbench import CODES, Testbench

PARTS = ["benches/parts/dac_testbench.spice", "benches/parts/drive_kick.spice"]


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    simulator = bench.simulator

    # the hold source sinks the units' current less the diode's
    # One reset at the corner, then each code by its trim sources: a reset
    # parses the whole deck again.
    currents = []
    bench.at_corner(CODES[0])
    for code in CODES:
        bench.switch_code(code)
        simulator.command("op")
        currents.append(-float(np.real(simulator.vector("i(vhold)")[0])))
        simulator.command("destroy all")

    code, step, ratio = dac.smallest_step(currents)
    print(f"* output from {currents[0] * 1e6:.2f} to {currents[-1] * 1e6:.2f} uA")
    print(f"min_step_code = {code}")
    print(f"min_step_ua = {step * 1e6:.4f}")
    print(f"min_step_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
