# ==========================================================================
# sparam.py    Trim, S-parameters, noise figure and held-code ringdown
# ==========================================================================

import os
import sys
from pathlib import Path

from lna_measure import rf
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TARGET_HZ, Testbench

PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_kick.spice"]


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    simulator = bench.simulator

    # production trim at the trim point, then the held code's own peak
    code, ratios = bench.trim()
    peak = bench.trim_peak(code)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with open(folder / "trim_ratios.csv", "w") as table:
        table.write("code,ratio_db\n")
        table.writelines(f"{number},{ratios[number]:.5f}\n" for number in sorted(ratios))
    print(f"trim_code = {code}")
    print(f"peak_offset_mhz = {abs(peak.frequency - TARGET_HZ) / 1e6:.3f}")

    # small signal at the corner with the held code
    bench.at_corner(code)
    frequency, s = bench.sparameters(0.1e9, 10e9, 199)
    simulator.command("let Rbase = 50")
    simulator.command(f"wrs2p {folder / 'sparam.s2p'}")
    print(f"s21_db = {rf.db(rf.value_at(frequency, s['s_2_1'], TARGET_HZ)):.3f}")
    print(f"s11_db = {rf.db(rf.value_at(frequency, s['s_1_1'], TARGET_HZ)):.3f}")

    # noise figure, 290 K source
    print(f"nf_db = {bench.noise_figure('rfout', 'v1', TARGET_HZ):.3f}")

    # kick at the held code, read at X and RFOUT
    print(f"ring_ratio = {bench.ring_ratio(('xdut.x', 'rfout')):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
