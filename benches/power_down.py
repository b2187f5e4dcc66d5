# ==========================================================================
# power_down.py    Current drawn with EN low
# ==========================================================================

import sys

import numpy as np

from lna_measure import transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import Testbench

PARTS = ["benches/parts/enable_testbench.spice", "benches/parts/drive_enable.spice"]
PORT = "V1 P1 0 dc 0 ac 1 portnum 1 z0 50"

# The code only chooses which of the DAC's switches leak, so the deck's
# middle code is held and no trim is run.
CODE = 16
EN_FALL = 100e-9

# Diode-held nodes with no current left, the active inductor's tail
# mirror above all, discharge through their own diodes, so the current
# falls as 1/t for tens of microseconds after the rails have settled. The
# reading at 100 us therefore bounds the settled current from above, and
# the two last windows of 10 us must agree within 1% of the typical limit.
# Nothing fast happens after the first microseconds, so the step cap is
# coarse.
RECORD = 100e-6
STEP_CAP = 1e-6
WINDOW = 10e-6
TOLERANCE = 10e-9


def main():
    bench = Testbench.from_environment(Simulator(), PARTS, extra=[PORT])
    simulator = bench.simulator
    bench.at_corner(CODE, en_before=1, en_after=0, en_time=EN_FALL)

    # One transient, EN falling at EN_FALL. Gear, because the trapezoidal
    # rule left a 2 uA alternating current on the cut IBIAS node.
    simulator.command("option method=gear")
    simulator.command("save i(vdd) i(vddo) i(vibias)")
    simulator.command(f"tran 1n {RECORD:g} 0 {STEP_CAP:g}")
    time = np.real(simulator.vector("time"))
    drawn = {
        "vdd": -np.real(simulator.vector("i(vdd)")),
        "vddo": -np.real(simulator.vector("i(vddo)")),
        "ibias": np.real(simulator.vector("i(vibias)")),
    }
    total = sum(drawn.values())

    # current with EN high, at the transient's operating point
    print(f"on_current_ma = {total[0] * 1e3:.4f}")

    # currents with EN low, each read once settled
    for name, current in drawn.items():
        print(f"off_{name}_ua = {transient.settled_mean(time, current, WINDOW, TOLERANCE) * 1e6:.6f}")
    print(f"off_current_ua = {transient.settled_mean(time, total, WINDOW, TOLERANCE) * 1e6:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
