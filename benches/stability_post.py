# ==========================================================================
# stability_post.py    Worst Rollett K, |Delta| and mu over every code
# ==========================================================================

import os
import sys
from pathlib import Path

from lna_measure import rf

CODES = range(32)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    k, delta, mu = {}, {}, {}
    for code in CODES:
        network = rf.read_touchstone(folder / f"stability_{code}.s2p")
        k[code] = rf.rollett_k_min(network, 0.1e9, 10e9)
        delta[code] = rf.delta_max(network, 0.1e9, 10e9)
        mu[code] = rf.mu_min(network, 0.1e9, 10e9)
        print(f"* code {code:2d}: k_min {k[code]:8.3f}  delta_max {delta[code]:.4f}  mu_min {mu[code]:.4f}")

    print(f"k_min_code = {min(k, key=k.get)}")
    print(f"k_min = {rf.worst(list(k.values()), 'min'):.4f}")
    print(f"delta_max_code = {max(delta, key=delta.get)}")
    print(f"delta_max = {rf.worst(list(delta.values()), 'max'):.4f}")
    print(f"mu_min_code = {min(mu, key=mu.get)}")
    print(f"mu_min = {rf.worst(list(mu.values()), 'min'):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
