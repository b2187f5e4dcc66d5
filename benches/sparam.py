# ==========================================================================
# sparam.py    Trim, S-parameters, noise figure and held-code ringdown
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import noise, rf, transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TARGET_HZ, Testbench

PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_kick.spice"]
KICK_AT = 1e-9
LATE_START = 10e-9


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    simulator = bench.simulator

    # production trim at the trim point
    code, peaks = bench.trim()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with open(folder / "trim_peaks.csv", "w") as table:
        table.write("code,peak_hz\n")
        table.writelines(f"{number},{peaks[number]:.6e}\n" for number in sorted(peaks))
    print(f"trim_code = {code}")
    print(f"peak_offset_mhz = {abs(peaks[code] - TARGET_HZ) / 1e6:.3f}")

    # small signal at the corner with the held code
    bench.at_corner(code)
    frequency, s = bench.sparameters(0.1e9, 10e9, 199)
    simulator.command("let Rbase = 50")
    simulator.command(f"wrs2p {folder / 'sparam.s2p'}")
    print(f"s21_db = {rf.db(rf.value_at(frequency, s['s_2_1'], TARGET_HZ)):.3f}")
    print(f"s11_db = {rf.db(rf.value_at(frequency, s['s_1_1'], TARGET_HZ)):.3f}")

    # noise figure, 290 K source
    simulator.command("noise v(rfout) v1 lin 5 2.40e9 2.48e9")
    # The spectra are the plot before the integrated one that noise leaves current.
    integrated = simulator.plot_name()
    simulator.command(f"setplot noise{int(integrated[len('noise'):]) - 1}")
    nf = noise.noise_figure_db(simulator.vector("inoise_spectrum"),
                               frequency=np.real(simulator.vector("frequency")), f0=TARGET_HZ)
    print(f"nf_db = {nf:.3f}")

    # kick at the held code, read at X and RFOUT
    simulator.command("save v(xdut.x) v(rfout)")
    simulator.command("tran 5p 25n 0 20p")
    time = np.real(simulator.vector("time"))
    ratios = [transient.ring_ratio(time, np.real(simulator.vector(node)), KICK_AT, LATE_START)
              for node in ("v(xdut.x)", "v(rfout)")]
    print(f"ring_ratio = {max(ratios):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
