# ==========================================================================
# p1db.py    Input 1-dB compression point at 2.44 GHz
# ==========================================================================

import sys

import numpy as np

from lna_measure import compression, transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TARGET_HZ, Testbench

PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_tone.spice"]
LEVELS_DBM = np.arange(-45.0, -14.0, 2.0)
RUN_TIME = 20e-9
WINDOW = 8e-9


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    simulator = bench.simulator

    code, _ = bench.trim()
    print(f"trim_code = {code}")

    simulator.command("save v(rfout)")
    output_dbm = []
    for level in LEVELS_DBM:
        # open-circuit amplitude for this available power
        amplitude = np.sqrt(8 * 50 * 10 ** (level / 10) * 1e-3)
        bench.at_corner(code, tone_amp=amplitude)
        simulator.command(f"tran 2p {RUN_TIME:g} 0 4p")
        time = np.real(simulator.vector("time"))
        swing = transient.tone_amplitude(time, np.real(simulator.vector("v(rfout)")), TARGET_HZ,
                                         RUN_TIME - WINDOW, RUN_TIME)
        output_dbm.append(compression.dbm_from_peak_volts(swing, 50))

    print(f"ip1db_dbm = {compression.input_p1db(LEVELS_DBM, np.array(output_dbm)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
