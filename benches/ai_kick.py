# ==========================================================================
# ai_kick.py    Ringing of the active inductor after a pulse
# ==========================================================================

import sys

import numpy as np

from lna_measure import rf, transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import KICK_AT, LATE_START, RING_STEP, RING_STOP, Testbench

PARTS = ["benches/parts/ai_testbench.spice", "benches/parts/drive_kick.spice"]
CODES = (0, 4, 8, 16, 24, 31)


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    simulator = bench.simulator
    simulator.command("save v(x) v(rfout)")

    ratios = {}
    for code in CODES:
        bench.at_corner(code)
        simulator.command(f"tran 5p {RING_STOP:g} 0 {RING_STEP:g}")
        time = np.real(simulator.vector("time"))
        ratios[code] = max(transient.ring_ratio(time, np.real(simulator.vector(node)), KICK_AT, LATE_START)
                           for node in ("v(x)", "v(rfout)"))
        simulator.command("destroy all")
        print(f"* code {code:2d}: ring ratio {ratios[code]:.5f}")

    print(f"ring_code = {max(ratios, key=ratios.get)}")
    print(f"ring_ratio = {rf.worst(list(ratios.values()), 'max'):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
