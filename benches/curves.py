# ==========================================================================
# curves.py    Trim curve, S-parameters and noise figure curves
# ==========================================================================

import os
import sys
from pathlib import Path

from lna_measure import rf, trim
from lna_measure.ngspice import Simulator
from lna_measure.testbench import CODES, TARGET_HZ, TRIM_SWEEP, Testbench

PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_kick.spice"]
SPARAM_SWEEP = (0.1e9, 10e9, 199)
NOISE_SWEEP = (0.5e9, 5e9, 46)


def write_table(path, header, rows):
    with open(path, "w") as table:
        table.write(header + "\n")
        table.writelines(",".join(row) + "\n" for row in rows)


def bracket(peaks, target=TARGET_HZ):
    """Neighbouring codes whose peaks lie either side of target, or None."""
    for code in CODES[:-1]:
        if peaks[code] <= target <= peaks[code + 1]:
            return code, code + 1
    return None


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    simulator = bench.simulator
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # production trim
    code, _ = bench.trim()
    print(f"trim_code = {code}")

    # S21 peak at every code, trim point
    peaks = {}
    for number in CODES:
        if number == CODES[0]:
            bench.at_trim_point(number)
        else:
            bench.switch_code(number)
        peaks[number] = bench.s21_peak(*TRIM_SWEEP)
    write_table(folder / "trim_curve.csv", "code,peak_hz,peak_s21_db,at_edge",
                ((f"{number}", f"{found.frequency:.6e}", f"{found.value_db:.4f}", f"{int(found.at_edge)}")
                 for number, found in sorted(peaks.items())))
    frequencies = {number: found.frequency for number, found in peaks.items()}
    print(f"peak_offset_mhz = {abs(frequencies[code] - TARGET_HZ) / 1e6:.3f}")
    print(f"nearest_peak_code = {trim.choose_code(frequencies)}")
    print(f"peak_first_ghz = {frequencies[CODES[0]] / 1e9:.4f}")
    print(f"peak_last_ghz = {frequencies[CODES[-1]] / 1e9:.4f}")
    covering = bracket(frequencies)
    if covering is None:
        print("the trim curve does not cross 2.44 GHz", file=sys.stderr)
    else:
        print(f"cover_low_code = {covering[0]}")
        print(f"cover_high_code = {covering[1]}")

    # S-parameters at the corner, held code
    bench.at_corner(code)
    frequency, s = bench.sparameters(*SPARAM_SWEEP)
    simulator.command("let Rbase = 50")
    simulator.command(f"wrs2p {folder / 'sparam.s2p'}")
    print(f"s21_db = {rf.db(rf.value_at(frequency, s['s_2_1'], TARGET_HZ)):.3f}")
    print(f"s11_db = {rf.db(rf.value_at(frequency, s['s_1_1'], TARGET_HZ)):.3f}")
    print(f"s22_db = {rf.db(rf.value_at(frequency, s['s_2_2'], TARGET_HZ)):.3f}")
    simulator.command("destroy all")

    # noise figure against frequency, 290 K source
    frequency, figures = bench.noise_figure_curve("rfout", "v1", *NOISE_SWEEP)
    write_table(folder / "nf.csv", "frequency_hz,nf_db",
                ((f"{point:.6e}", f"{figure:.4f}") for point, figure in zip(frequency, figures)))
    print(f"nf_db = {rf.value_at(frequency, figures, TARGET_HZ):.3f}")
    print(f"nf_min_db = {figures.min():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
