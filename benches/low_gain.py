# ==========================================================================
# low_gain.py    Low-gain mode at the held trim code
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from lna_measure import compression, rf, transient
from lna_measure.ngspice import Simulator
from lna_measure.stimulus import pwl_bursts, pwl_text
from lna_measure.testbench import CODES, TARGET_HZ, BenchError, Testbench, environment

PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_steps.spice"]
BURST_PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_bursts.spice"]
STABILITY_BAND = (0.1e9, 10e9)
STABILITY_PER_DECADE = 50
STEPS = 6

# compression, one transient of six levels
# The two lowest levels give the small-signal gain. Each level is held 25
# periods and read over its last 8, with a 40 ps step cap.
LEVELS_DBM = np.array([-35.0, -29.0, -20.0, -16.0, -12.0, -8.0])
LEVEL_PERIODS = 25
READ_PERIODS = 8
COMPRESSION_STEP = 40e-12

# settling, tone bursts before and after each switch of GAIN
# The gain is read in bursts of 10 periods, over their last 5, so that
# the step limit between bursts can stay at 2 ns. A burst ahead of each
# switch checks the transient's reading against the S-parameters.
BURST_AMPLITUDE = 6.32e-3
BURST_PERIODS = 10
BURST_SKIP = 5
SWITCH_DOWN = 40e-9
SWITCH_UP = 1000e-9
SWITCH_EDGE = 1e-9
SAMPLE_OFFSETS = np.array([20e-9, 100e-9, 300e-9, 900e-9])
SETTLE_TOLERANCE_DB = 0.5
READING_LIMIT_DB = 0.2
COARSE_STEP = 2e-9
BURST_POINTS = 12


def open_circuit_volts(dbm):
    """Amplitude behind the 50 ohm port for this available power."""
    return np.sqrt(8 * 50 * 10 ** (np.asarray(dbm) / 10) * 1e-3)


def at_target(bench):
    """S21 and S11 at 2.44 GHz at the present point."""
    frequency, s = bench.sparameters(TARGET_HZ, TARGET_HZ, 1)
    if abs(frequency[0] - TARGET_HZ) > 1.0:
        raise BenchError(f"the sp point landed on {frequency[0]:g} Hz")
    values = s["s_2_1"][0], s["s_1_1"][0]
    bench.simulator.command("destroy all")
    return values


def compression_point(bench, code):
    """Input P1dB with GAIN low, from one stepped transient."""
    simulator = bench.simulator
    period = 1 / TARGET_HZ
    levels = {f"step{index}": amplitude for index, amplitude in enumerate(open_circuit_volts(LEVELS_DBM))}
    bench.at_corner(code, gain_pin=0, step_first=LEVEL_PERIODS * period,
                    step_time=LEVEL_PERIODS * period, **levels)
    ends = LEVEL_PERIODS * period * np.arange(1, STEPS + 1)
    simulator.command("save v(rfout)")
    simulator.command(f"tran 10p {ends[-1] + 2 * period:g} 0 {COMPRESSION_STEP:g}")
    time = np.real(simulator.vector("time"))
    rfout = np.real(simulator.vector("v(rfout)"))
    simulator.command("destroy all")

    output = []
    for level, end in zip(LEVELS_DBM, ends):
        late = transient.tone_amplitude(time, rfout, TARGET_HZ, end - READ_PERIODS * period, end)
        early = transient.tone_amplitude(time, rfout, TARGET_HZ, end - 2 * READ_PERIODS * period,
                                         end - READ_PERIODS * period)
        output.append(compression.dbm_from_peak_volts(late, 50))
        print(f"* {level:6.1f} dBm: gain {output[-1] - level:.3f} dB, "
              f"{rf.db(late / early):+.3f} dB over its last {READ_PERIODS} periods")
    return compression.input_p1db(LEVELS_DBM, np.array(output))


def settle_time(simulator, code, s21_high_db, s21_low_db):
    """Time until the tone gain lies within 0.5 dB of S21, worst of both switches."""
    period = 1 / TARGET_HZ
    down = SWITCH_DOWN + SAMPLE_OFFSETS
    up = SWITCH_UP + SAMPLE_OFFSETS
    starts = np.concatenate(([SWITCH_DOWN - 20e-9], down, up))
    corners, fundamental = pwl_bursts(BURST_AMPLITUDE, TARGET_HZ, starts, BURST_PERIODS, BURST_POINTS)
    port = f"V1 P1 0 dc 0 ac 1 pwl({pwl_text(corners)}) portnum 1 z0 50"
    bench = Testbench.from_environment(simulator, BURST_PARTS, extra=[port])
    bench.at_corner(code)

    # GAIN falls after the first burst and rises again after the fifth
    low = -bench.vdd
    simulator.command(f"alter @vgain[pwl] = [ 0 0 {SWITCH_DOWN:g} 0 {SWITCH_DOWN + SWITCH_EDGE:g} {low:g} "
                      f"{SWITCH_UP:g} {low:g} {SWITCH_UP + SWITCH_EDGE:g} 0 ]")
    simulator.command("save v(rfout)")
    stop = starts[-1] + (BURST_PERIODS + 1) * period
    simulator.command(f"tran 10p {stop:g} 0 {COARSE_STEP:g}")
    time = np.real(simulator.vector("time"))
    rfout = np.real(simulator.vector("v(rfout)"))
    simulator.command("destroy all")

    gains = np.array([rf.db(transient.tone_amplitude(time, rfout, TARGET_HZ, start + BURST_SKIP * period,
                                                     start + BURST_PERIODS * period) / (fundamental / 2))
                      for start in starts])
    for start, gain in zip(starts, gains):
        print(f"* burst at {start * 1e9:6.1f} ns: gain {gain:.3f} dB")

    # each switch's last burst must read the settled S21 of its state
    for reading, reference, state in ((gains[0], s21_high_db, "high"), (gains[len(down)], s21_low_db, "low")):
        if abs(reading - reference) > READING_LIMIT_DB:
            raise BenchError(f"with GAIN {state} the burst read {reading:.3f} dB against S21 "
                             f"{reference:.3f} dB, so the transient does not read S21")
    falling = transient.sampled_settle_time(down, gains[1:1 + len(down)], SWITCH_DOWN,
                                            s21_low_db, SETTLE_TOLERANCE_DB)
    rising = transient.sampled_settle_time(up, gains[1 + len(down):], SWITCH_UP,
                                           s21_high_db, SETTLE_TOLERANCE_DB)
    print(f"* settled {falling * 1e9:.0f} ns after GAIN fell, {rising * 1e9:.0f} ns after it rose")
    return max(falling, rising)


def main():
    simulator = Simulator()
    bench = Testbench.from_environment(simulator, PARTS)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # production trim with GAIN high, then the held code both ways
    code, _ = bench.trim()
    print(f"trim_code = {code}")
    bench.at_corner(code, gain_pin=1)
    s21_high, _ = at_target(bench)
    bench.at_corner(code, gain_pin=0)
    s21_low, s11_low = at_target(bench)
    print(f"s21_step_db = {rf.db(s21_high) - rf.db(s21_low):.3f}")
    print(f"s21_db = {rf.db(s21_low):.3f}")
    print(f"s11_db = {rf.db(s11_low):.3f}")
    print(f"nf_db = {bench.noise_figure('rfout', 'v1', TARGET_HZ):.3f}")

    # K and mu with GAIN low at every code, one sp a code
    figures = bench.stability_by_code(*STABILITY_BAND, STABILITY_PER_DECADE, gain_pin=0)
    with open(folder / "low_gain_stability.csv", "w") as table:
        table.write("code,k_min,mu_min\n")
        table.writelines(f"{number},{figures[number][0]:.6g},{figures[number][1]:.6g}\n" for number in CODES)
    k = {number: figures[number][0] for number in CODES}
    mu = {number: figures[number][1] for number in CODES}
    print(f"k_min_code = {min(k, key=k.get)}")
    print(f"k_min = {rf.worst(list(k.values()), 'min'):.4f}")
    print(f"mu_min_code = {min(mu, key=mu.get)}")
    print(f"mu_min = {rf.worst(list(mu.values()), 'min'):.4f}")

    # compression and settling at the typical corner only
    if environment("SIGNOFF_CORNER") != "tt":
        return 0
    print(f"ip1db_dbm = {compression_point(bench, code):.3f}")
    settle = settle_time(simulator, code, rf.db(s21_high), rf.db(s21_low))
    print(f"gain_settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
