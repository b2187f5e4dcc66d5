# ==========================================================================
# package_sweep.py    Largest ground inductance that keeps K above 1
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import rf
from lna_measure.ngspice import Simulator
from lna_measure.search import largest_passing
from lna_measure.testbench import Testbench

PARTS = ["benches/parts/package.spice"]
BAND = (0.1e9, 10e9)
PER_DECADE = 50

# VSS and VSSO wires together, from the package bench's 0.2 nH upwards
GROUND_NH = np.round(np.arange(0.2, 2.01, 0.1), 2)


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    rows = []

    def k_above_one(ground):
        k = bench.rollett_k_by_code(*BAND, PER_DECADE, ground_nh=ground)
        worst = rf.worst(k.values(), "min")
        code = min(k, key=k.get)
        rows.append((ground, worst, code))
        print(f"ground {ground:g} nH: K {worst:.4f} at code {code}")
        return bool(worst > 1)

    # Each step is an sp at every code, so the grid is bisected rather than
    # walked (lna_measure.search).
    largest, _ = largest_passing(list(GROUND_NH), k_above_one)
    with open(folder / "k_by_ground.csv", "w") as table:
        table.write("ground_nh,k_min,k_min_code\n")
        for ground, worst, code in sorted(rows):
            table.write(f"{ground:g},{worst:.5g},{code}\n")
    if largest is None:
        largest = 0.0

    print(f"ground_nh_max = {largest:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
