# ==========================================================================
# package_sweep.py    Largest ground inductance that keeps K and mu above 1
# ==========================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import rf
from lna_measure.ngspice import Simulator
from lna_measure.search import largest_passing
from lna_measure.testbench import Testbench

PARTS = ["benches/parts/package.spice"]

# the package bench's sweep, from just below 0.1 GHz to exactly 20 GHz
PER_DECADE = 20
TOP = 20e9
BAND = (TOP / 10 ** (math.ceil(PER_DECADE * math.log10(TOP / 0.1e9)) / PER_DECADE), TOP)

# every ground wire together, from the package bench's 0.2 nH upwards
GROUND_NH = np.round(np.arange(0.2, 2.01, 0.1), 2)


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    rows = []

    def stable(ground):
        figures = bench.stability_by_code(*BAND, PER_DECADE, ground_nh=ground)
        k = {code: values[0] for code, values in figures.items()}
        mu = {code: values[1] for code, values in figures.items()}
        k_worst, mu_worst = rf.worst(k.values(), "min"), rf.worst(mu.values(), "min")
        k_code, mu_code = min(k, key=k.get), min(mu, key=mu.get)
        rows.append((ground, k_worst, k_code, mu_worst, mu_code))
        print(f"ground {ground:g} nH: K {k_worst:.4f} at code {k_code}, mu {mu_worst:.4f} at code {mu_code}")
        return bool(k_worst > 1 and mu_worst > 1)

    # Each step is an sp at every code, so the grid is bisected rather than
    # walked (lna_measure.search).
    largest, _ = largest_passing(list(GROUND_NH), stable)
    with open(folder / "stability_by_ground.csv", "w") as table:
        table.write("ground_nh,k_min,k_min_code,mu_min,mu_min_code\n")
        for ground, k_worst, k_code, mu_worst, mu_code in sorted(rows):
            table.write(f"{ground:g},{k_worst:.5g},{k_code},{mu_worst:.5g},{mu_code}\n")
    if largest is None:
        largest = 0.0

    print(f"ground_nh_max = {largest:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
