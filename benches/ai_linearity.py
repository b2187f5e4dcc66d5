# ==========================================================================
# ai_linearity.py    Gain at X against swing, held code
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import compression, rf, transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TARGET_HZ, Testbench

CHAIN = ["benches/parts/lna_testbench.spice", "benches/parts/core_neighbours.spice",
         "benches/parts/drive_kick.spice"]
BLOCK = ["benches/parts/ai_testbench.spice", "benches/parts/drive_steps.spice"]
SMALL_SIGNAL = 4e-3
TARGET_SWINGS = np.array([0.060, 0.100, 0.130, 0.150, 0.175])
SWING_LIMIT = 0.150
FIRST_PERIODS = 60
STEP_PERIODS = 195
READ_PERIODS = 40


def main():
    simulator = Simulator()

    # production trim of the whole chain
    code, _ = Testbench.from_environment(simulator, CHAIN).trim()
    print(f"trim_code = {code}")

    # The input stage compresses before X reaches 150 mV, so the held code
    # is then driven from the gain stage's input, with X loaded as in lna_top.
    bench = Testbench.from_environment(simulator, BLOCK)
    bench.at_corner(code)
    simulator.command(f"ac lin 1 {TARGET_HZ:g} {TARGET_HZ:g}")
    to_x = abs(simulator.vector("v(x)")[0] / simulator.vector("v(p1)")[0])
    simulator.command("destroy all")
    drives = np.concatenate(([SMALL_SIGNAL], TARGET_SWINGS / to_x))

    # one transient, the tone stepped up level by level
    step_first, step_time = FIRST_PERIODS / TARGET_HZ, STEP_PERIODS / TARGET_HZ
    levels = {f"step{index}": drive for index, drive in enumerate(drives)}
    bench.at_corner(code, step_first=step_first, step_time=step_time, **levels)
    simulator.command("save v(x) v(p1)")
    ends = step_first + step_time * np.arange(len(drives))
    stop = ends[-1] + 2 / TARGET_HZ
    simulator.command(f"tran 10p {stop:g} 0 20p")
    time = np.real(simulator.vector("time"))
    x = np.real(simulator.vector("v(x)"))
    p1 = np.real(simulator.vector("v(p1)"))

    swings, gains = [], []
    for index, end in enumerate(ends):
        start = end - READ_PERIODS / TARGET_HZ
        swing = transient.tone_amplitude(time, x, TARGET_HZ, start, end)
        drive = transient.tone_amplitude(time, p1, TARGET_HZ, start, end)
        swings.append(swing)
        gains.append(swing / drive)
        print(f"* level {index}: X {swing * 1e3:7.2f} mV peak, gain {rf.db(swing / drive):.3f} dB")

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    with open(folder / "ai_linearity.csv", "w") as table:
        table.write("x_peak_v,gain\n")
        table.writelines(f"{swing:.5e},{gain:.5e}\n" for swing, gain in zip(swings, gains))
    print(f"x_max_mv = {swings[-1] * 1e3:.2f}")
    print(f"gain_dev_db = {compression.gain_deviation_db(swings, gains, SWING_LIMIT):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
