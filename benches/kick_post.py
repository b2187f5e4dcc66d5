# ==========================================================================
# kick_post.py    Worst ring ratio over every trim code
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import rf, transient
from lna_measure.testbench import KICK_AT, LATE_START

CODES = range(32)


def read_columns(path):
    """wrdata writes each vector beside its own time column."""
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: the kick run did not finish")
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != 4 or len(table) < 100:
        raise ValueError(f"{path} does not hold two traces with their time")
    return table[:, 0], table[:, 1], table[:, 3]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ratios = {}
    for code in CODES:
        time, x, out = read_columns(folder / f"kick_{code}.data")
        ratios[code] = max(transient.ring_ratio(time, x, KICK_AT, LATE_START),
                           transient.ring_ratio(time, out, KICK_AT, LATE_START))
    code = max(ratios, key=ratios.get)
    print(f"ring_code = {code}")
    print(f"ring_ratio = {rf.worst(list(ratios.values()), 'max'):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
