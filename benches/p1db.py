# ==========================================================================
# p1db.py    Input 1-dB compression point at 2.44 GHz
# ==========================================================================

import sys

import numpy as np

from lna_measure import compression, transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TARGET_HZ, Testbench

PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_steps.spice"]
STEPS = 6

# quick sweep, read 20 ns after the tone starts
SWEEP_DBM = np.arange(-45.0, -12.0, 4.0)
SWEEP_TIME = 20e-9
SWEEP_WINDOW = 8e-9

# settled reading, three steps about the quick estimate
OFFSETS_DB = np.array([-1.5, 0.0, 1.5])
FIRST_PERIODS = 60
STEP_PERIODS = 440
READ_PERIODS = 40
DRIFT_PERIODS = 122


def open_circuit_volts(dbm):
    """Amplitude behind the 50 ohm port for this available power."""
    return np.sqrt(8 * 50 * 10 ** (np.asarray(dbm) / 10) * 1e-3)


def output_dbm(time, rfout, start, stop):
    return compression.dbm_from_peak_volts(transient.tone_amplitude(time, rfout, TARGET_HZ, start, stop), 50)


def main():
    bench = Testbench.from_environment(Simulator(), PARTS)
    simulator = bench.simulator

    code, _ = bench.trim()
    print(f"trim_code = {code}")
    simulator.command("save v(rfout)")

    # quick sweep, one constant tone a run
    # Steps of at most 20 ps, about 20 a period, are enough for the spline and
    # DFT of tone_amplitude, and a run's time follows its number of steps.
    sweep_out = []
    for level in SWEEP_DBM:
        amplitude = open_circuit_volts(level)
        bench.at_corner(code, **{f"step{index}": amplitude for index in range(STEPS)})
        simulator.command(f"tran 10p {SWEEP_TIME:g} 0 20p")
        time = np.real(simulator.vector("time"))
        sweep_out.append(output_dbm(time, np.real(simulator.vector("v(rfout)")),
                                    SWEEP_TIME - SWEEP_WINDOW, SWEEP_TIME))
        simulator.command("destroy all")
    quick = compression.input_p1db(SWEEP_DBM, np.array(sweep_out))
    print(f"ip1db_20ns_dbm = {quick:.3f}")

    # settled steps about the estimate, in one transient
    # The PMOS gate feed of the input stage and the bias filters take over
    # 100 ns to follow a large tone, so each step is held 180 ns.
    settled_dbm = quick + OFFSETS_DB
    step_first, step_time = FIRST_PERIODS / TARGET_HZ, STEP_PERIODS / TARGET_HZ
    drives = open_circuit_volts(np.concatenate(([SWEEP_DBM[0]], settled_dbm)))
    levels = {f"step{index}": drives[min(index, len(drives) - 1)] for index in range(STEPS)}
    bench.at_corner(code, step_first=step_first, step_time=step_time, **levels)
    ends = step_first + step_time * np.arange(1, len(drives))
    simulator.command(f"tran 10p {ends[-1] + 2 / TARGET_HZ:g} 0 20p")
    time = np.real(simulator.vector("time"))
    rfout = np.real(simulator.vector("v(rfout)"))

    settled_out, drift = [], 0.0
    read = READ_PERIODS / TARGET_HZ
    earlier = DRIFT_PERIODS / TARGET_HZ
    for level, end in zip(settled_dbm, ends):
        late = output_dbm(time, rfout, end - read, end)
        early = output_dbm(time, rfout, end - earlier - read, end - earlier)
        settled_out.append(late)
        drift = max(drift, abs(late - early))
        print(f"* {level:7.2f} dBm: gain {late - level:.3f} dB, {late - early:+.3f} dB over the last 50 ns")

    # small-signal reference from the two lowest quick levels
    pin = np.concatenate((SWEEP_DBM[:2], settled_dbm))
    pout = np.concatenate((sweep_out[:2], settled_out))
    settled = compression.input_p1db(pin, pout)
    if not settled_dbm[0] <= settled <= settled_dbm[-1]:
        raise RuntimeError(f"the settled 1 dB point {settled:.2f} dBm lies outside the steps "
                           f"{settled_dbm[0]:.2f} to {settled_dbm[-1]:.2f} dBm")
    print(f"settle_drift_db = {drift:.4f}")
    print(f"ip1db_dbm = {settled:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
