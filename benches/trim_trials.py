# ==========================================================================
# trim_trials.py    Trim rule under tester noise and tilt, seeded
# ==========================================================================

import os
import sys
import zlib
from pathlib import Path

from lna_measure import rf, trim
from lna_measure.ngspice import Simulator
from lna_measure.testbench import CODES, TARGET_HZ, BenchError, Testbench

# The trim is made at final test, in the package.
PARTS = ["benches/parts/package.spice"]


def corner_seed(corner):
    """Fixed seed of a corner, from its name."""
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set; run the bench through signoff")
    return zlib.crc32(corner.encode())


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    seed = corner_seed(os.environ.get("SIGNOFF_CORNER", ""))
    frequencies = trim.rule_frequencies()

    # the rule's two readings and the true peak of every code, trim point
    readings, peaks = {}, {}
    for code in CODES:
        if code == CODES[0]:
            bench.at_trim_point(code)
        else:
            bench.switch_code(code)
        readings[code] = [rf.db(value) for value in bench.s21_at(frequencies)]
        peaks[code] = bench.trim_peak(code).frequency
    with open(folder / "trim_readings.csv", "w") as table:
        table.write("code,below_db,above_db,ratio_db,peak_hz\n")
        table.writelines(f"{code},{readings[code][0]:.5f},{readings[code][1]:.5f},"
                         f"{readings[code][1] - readings[code][0]:.5f},{peaks[code]:.6e}\n" for code in CODES)

    # rule and peak without tester errors
    ratios = {code: readings[code][1] - readings[code][0] for code in CODES}
    clean = trim.choose_by_ratio(ratios)
    print(f"rule_code = {clean}")
    print(f"rule_offset_mhz = {abs(peaks[clean] - TARGET_HZ) / 1e6:.3f}")
    print(f"nearest_peak_code = {trim.choose_code(peaks)}")

    # seeded trials
    hits, chosen = trim.trials(readings, frequencies, peaks, seed)
    offsets = [abs(peaks[code] - TARGET_HZ) / 1e6 for code in chosen]
    with open(folder / "trim_trials.csv", "w") as table:
        table.write("trial,code,offset_mhz\n")
        table.writelines(f"{index},{code},{offset:.3f}\n" for index, (code, offset) in enumerate(zip(chosen, offsets)))
    print(f"seed = {seed}")
    print(f"trial_code_low = {min(chosen)}")
    print(f"trial_code_high = {max(chosen)}")
    print(f"trial_offset_max_mhz = {max(offsets):.3f}")
    print(f"trim_trials_hit = {hits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
