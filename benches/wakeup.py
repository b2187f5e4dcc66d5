# ==========================================================================
# wakeup.py    Time from EN rising until S21 has settled
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import rf, transient
from lna_measure.ngspice import Simulator
from lna_measure.stimulus import pwl_bursts, pwl_text
from lna_measure.testbench import TARGET_HZ, BenchError, Testbench

PARTS = ["benches/parts/enable_testbench.spice", "benches/parts/drive_enable.spice"]
EN_RISE = 30e-9
TOLERANCE_DB = 0.5

# -40 dBm available, as in the powerup bench, in short bursts of PWL
# corners, because each corner costs ngspice about five time points. The
# gain is read over the last 3 periods of a burst of 5, within 0.03 dB of
# a long burst's at tt (schematic with the extracted core). One burst runs
# before EN rises and one 6 us after, long past settling, and the rest
# every 100 ns for 2.5 us after.
TONE_AMP = 6.32e-3
BURST_PERIODS = 5
READ_PERIODS = 3
POINTS_PER_PERIOD = 8
OFF_BURST = 5e-9
SPACING = 100e-9
RECORD = 2.5e-6
SETTLED_BURST = 6e-6
STEP_CAP = 20e-9


def read_gain(time, output, start, fundamental):
    """Tone gain in dB over the last READ_PERIODS of the burst from start, and
    the middle of that window."""
    stop = start + BURST_PERIODS / TARGET_HZ
    begin = stop - READ_PERIODS / TARGET_HZ
    amplitude = transient.tone_amplitude(time, output, TARGET_HZ, begin, stop)
    return (begin + stop) / 2, rf.db(amplitude / (fundamental / 2))


def main():
    during = list(EN_RISE + SPACING * np.arange(1, round(RECORD / SPACING) + 1))
    starts = [OFF_BURST] + during + [EN_RISE + SETTLED_BURST]
    corners, fundamental = pwl_bursts(TONE_AMP, TARGET_HZ, starts, BURST_PERIODS, POINTS_PER_PERIOD)
    port = f"V1 P1 0 dc 0 ac 1 pwl({pwl_text(corners)}) portnum 1 z0 50"
    bench = Testbench.from_environment(Simulator(), PARTS, extra=[port])
    simulator = bench.simulator
    stop = corners[-1][0]

    code, _ = bench.trim()
    print(f"trim_code = {code}")
    bench.at_corner(code, en_before=0, en_after=1, en_time=EN_RISE)

    # small-signal S21 with EN high
    frequency, s = bench.sparameters(TARGET_HZ - 10e6, TARGET_HZ + 10e6, 3)
    s21 = rf.db(rf.value_at(frequency, s["s_2_1"], TARGET_HZ))
    simulator.command("destroy all")
    print(f"s21_db = {s21:.3f}")

    # one transient from the operating point with EN low
    simulator.command("save v(rfout)")
    simulator.command(f"tran 5p {stop:g} 0 {STEP_CAP:g}")
    time = np.real(simulator.vector("time"))
    output = np.real(simulator.vector("v(rfout)"))
    readings = np.array([read_gain(time, output, start, fundamental) for start in starts])
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    np.savetxt(folder / "wakeup_gain.csv", readings, delimiter=",", header="time_s,gain_db", comments="")
    off, settled = readings[0, 1], readings[-1, 1]
    print(f"off_gain_db = {off:.3f}")
    print(f"settled_gain_db = {settled:.3f}")
    if abs(off - s21) <= TOLERANCE_DB:
        raise BenchError(f"the gain with EN low, {off:.2f} dB, is already within {TOLERANCE_DB} dB "
                         f"of S21, {s21:.2f} dB")

    # A bound is the time of a reading with the gain still outside, so it
    # fails the row whenever the LNA is not awake in time.
    wakeup, bounded = transient.wake_time(readings[1:-1, 0], readings[1:-1, 1], EN_RISE, readings[-1, 0],
                                          settled, s21, TOLERANCE_DB)
    if bounded:
        print("the gain was still outside the band at the last reading; wakeup_us is a lower bound")
    print(f"wakeup_us = {wakeup * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
