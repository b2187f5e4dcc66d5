# ==========================================================================
# stability_post.py    Worst Rollett K over every trim code
# ==========================================================================

import os
import sys
from pathlib import Path

from lna_measure import rf

CODES = range(32)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    worst = {}
    for code in CODES:
        network = rf.read_touchstone(folder / f"stability_{code}.s2p")
        worst[code] = rf.rollett_k_min(network, 0.1e9, 10e9)
    code = min(worst, key=worst.get)
    print(f"k_min_code = {code}")
    print(f"k_min = {rf.worst(list(worst.values()), 'min'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
