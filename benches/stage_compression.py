# ==========================================================================
# stage_compression.py    Compression of each stage on its own block bench
# ==========================================================================

import sys

import numpy as np

from lna_measure import compression, rf, transient
from lna_measure.ngspice import Simulator
from lna_measure.testbench import TARGET_HZ, Testbench

CHAIN = ["benches/parts/lna_testbench.spice", "benches/parts/drive_kick.spice"]
INPUT = ["benches/parts/input_testbench.spice", "benches/parts/drive_steps.spice"]
GAIN = ["benches/parts/ai_testbench.spice", "benches/parts/drive_steps.spice"]
FOLLOWER = ["benches/parts/buffer_testbench.spice", "benches/parts/drive_steps.spice"]

# Six levels in one transient, each held 60 periods and read over its
# last 20, so that the input stage's PMOS gate feed follows each level.
# The two lowest levels give the small-signal gain.
FIRST_PERIODS = 60
STEP_PERIODS = 60
READ_PERIODS = 20
INPUT_DBM = np.array([-40.0, -34.0, -24.0, -16.0, -10.0, -4.0])
GAIN_STAGE_VOLTS = np.array([0.005, 0.01, 0.1, 0.2, 0.3, 0.45])
FOLLOWER_VOLTS = np.array([0.005, 0.01, 0.1, 0.2, 0.3, 0.4])


def open_circuit_volts(dbm):
    """Amplitude behind the 50 ohm port for this available power."""
    return np.sqrt(8 * 50 * 10 ** (np.asarray(dbm) / 10) * 1e-3)


def available_dbm(volts):
    """Available power of a 50 ohm source of this open-circuit amplitude."""
    return 10 * np.log10(np.asarray(volts) ** 2 / 400 / 1e-3)


def stepped(bench, code, drives, nodes, **parameters):
    """Amplitude at each node at the end of each level of one stepped transient."""
    period = 1 / TARGET_HZ
    levels = {f"step{index}": drive for index, drive in enumerate(drives)}
    bench.at_corner(code, step_first=FIRST_PERIODS * period, step_time=STEP_PERIODS * period,
                    **levels, **parameters)
    ends = (FIRST_PERIODS + STEP_PERIODS * np.arange(len(drives))) * period
    bench.simulator.command("save " + " ".join(f"v({node})" for node in nodes))
    bench.simulator.command(f"tran 10p {ends[-1] + 2 * period:g} 0 20p")
    time = np.real(bench.simulator.vector("time"))
    amplitudes = {node: np.array([transient.tone_amplitude(time, np.real(bench.simulator.vector(f"v({node})")),
                                                           TARGET_HZ, end - READ_PERIODS * period, end)
                                  for end in ends])
                  for node in nodes}
    bench.simulator.command("destroy all")
    return amplitudes


def one_db(name, drive_db, inputs, outputs):
    """Input and output amplitudes where the gain has fallen 1 dB, from one sweep."""
    gains = rf.db(outputs / inputs)
    for level, source, out, gain in zip(drive_db, inputs, outputs, gains):
        print(f"* {name}: drive {level:7.2f}, in {source * 1e3:7.2f} mV, out {out * 1e3:7.2f} mV, "
              f"gain {gain:.3f} dB")
    point = compression.input_p1db(drive_db, rf.db(outputs))
    return (float(np.interp(point, drive_db, inputs)), float(np.interp(point, drive_db, outputs)), point)


def main():
    simulator = Simulator()

    # the chain's held code, X's level and the gains from the source
    chain = Testbench.from_environment(simulator, CHAIN)
    code, _ = chain.trim()
    print(f"trim_code = {code}")
    chain.at_corner(code)
    simulator.command("op")
    x_dc = float(np.real(simulator.vector("v(xdut.x)"))[0])
    simulator.command(f"ac lin 1 {TARGET_HZ:g} {TARGET_HZ:g}")
    to_stage1 = abs(simulator.vector("v(xdut.stage1)")[0])
    to_x = abs(simulator.vector("v(xdut.x)")[0])
    simulator.command("destroy all")
    print(f"* chain at code {code}: X at {x_dc:.3f} V, source to STAGE1 {rf.db(to_stage1):.2f} dB, "
          f"to X {rf.db(to_x):.2f} dB (open-circuit volts)")

    # input stage, its output into the gain stage, both states of GAIN
    bench = Testbench.from_environment(simulator, INPUT)
    for pin, label in ((1, "high"), (0, "low")):
        amplitude = stepped(bench, code, open_circuit_volts(INPUT_DBM), ("stage1",), gain_pin=pin)
        try:
            _, out, point = one_db(f"input stage, GAIN {label}", INPUT_DBM,
                                   open_circuit_volts(INPUT_DBM), amplitude["stage1"])
        except ValueError as error:
            print(f"* input stage, GAIN {label}: {error}")
            continue
        print(f"input_{label}_p1db_dbm = {point:.2f}")
        print(f"input_{label}_stage1_mv = {out * 1e3:.1f}")

    # gain stage with the active inductor at the held code
    bench = Testbench.from_environment(simulator, GAIN)
    amplitude = stepped(bench, code, GAIN_STAGE_VOLTS, ("p1", "x"))
    gate, x, _ = one_db("gain stage", rf.db(GAIN_STAGE_VOLTS), amplitude["p1"], amplitude["x"])
    print(f"gain_stage_in_mv = {gate * 1e3:.1f}")
    print(f"gain_stage_x_mv = {x * 1e3:.1f}")
    print(f"gain_stage_referred_dbm = {available_dbm(gate / to_stage1):.2f}")

    # follower from a stiff source at X's level
    bench = Testbench.from_environment(simulator, FOLLOWER)
    amplitude = stepped(bench, code, FOLLOWER_VOLTS, ("x", "rfout"), x_dc=x_dc)
    x, out, _ = one_db("follower", rf.db(FOLLOWER_VOLTS), amplitude["x"], amplitude["rfout"])
    print(f"follower_x_mv = {x * 1e3:.1f}")
    print(f"follower_rfout_mv = {out * 1e3:.1f}")
    print(f"follower_referred_dbm = {available_dbm(x / to_x):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
