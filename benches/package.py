# ==========================================================================
# package.py    Trim, stability and match with the package in place
# ==========================================================================

import os
import sys
from pathlib import Path

from lna_measure import rf, trim
from lna_measure.ngspice import Simulator
from lna_measure.testbench import CODES, TARGET_HZ, Testbench

PARTS = ["benches/parts/package.spice"]
BAND = (0.1e9, 10e9)
PER_DECADE = 50

# rail pairs at the die: figure, probe source, supply node, ground node
RAILS = (
    ("zrail",  "irail",  "die_vdd",  "die_vss"),
    ("zrailo", "irailo", "die_vddo", "die_vsso"),
)


def write_table(path, header, rows):
    with open(path, "w") as table:
        table.write(header + "\n")
        table.writelines(",".join(f"{value:.6g}" for value in row) + "\n" for row in rows)


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # production trim, package in place
    code, peaks = bench.trim()
    write_table(folder / "trim_peaks.csv", "code,peak_hz", ((number, peaks[number]) for number in sorted(peaks)))
    print(f"trim_code = {code}")
    print(f"peak_offset_mhz = {abs(peaks[code] - TARGET_HZ) / 1e6:.3f}")
    print(f"reserve_codes = {trim.reserve(code, CODES)}")

    # Rollett K at every code, at the corner
    k = bench.rollett_k_by_code(*BAND, PER_DECADE)
    write_table(folder / "k_by_code.csv", "code,k_min", ((number, k[number]) for number in CODES))
    print(f"k_min_code = {min(k, key=k.get)}")
    print(f"k_min = {rf.worst(k.values(), 'min'):.4f}")

    # held code at the corner
    bench.at_corner(code)
    frequency, s = bench.sparameters(*BAND, 199)
    print(f"s21_db = {rf.db(rf.value_at(frequency, s['s_2_1'], TARGET_HZ)):.3f}")
    print(f"s11_db = {rf.db(rf.value_at(frequency, s['s_1_1'], TARGET_HZ)):.3f}")
    print(f"nf_db = {bench.noise_figure('rfout', 'v1', TARGET_HZ):.3f}")

    # rail impedance at the die, held code
    for name, probe, supply, ground in RAILS:
        frequency, z = bench.impedance(probe, supply, ground, *BAND, PER_DECADE)
        write_table(folder / f"{name}.csv", "frequency_hz,z_ohm", zip(frequency, z))
        worst = int(z.argmax())
        print(f"{name}_max_ohm = {z[worst]:.3f}")
        print(f"{name}_peak_ghz = {frequency[worst] / 1e9:.3f}")

    # kick at the held code, read at X and RFOUT
    print(f"ring_ratio = {bench.ring_ratio(('xdut.x', 'rfout')):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
