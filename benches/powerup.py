# ==========================================================================
# powerup.py    Supply ramp, settling, power and a tone after start-up
# ==========================================================================

import sys

import numpy as np

from lna_measure import transient
from lna_measure.ngspice import Simulator
from lna_measure.stimulus import pwl_text, pwl_tone
from lna_measure.testbench import TARGET_HZ, Testbench

PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_powerup.spice"]
RAMP_TIME = 1e-6
TONE_START = 8e-6
TONE_PERIODS = 30
TONE_AMP = 6.32e-3
SETTLE_TOLERANCE = 5e-3

# bias and signal nodes that must come to rest
WATCHED = ("v(xdut.x)", "v(xdut.stage1)", "v(xdut.vbpl)", "v(xdut.vbn)", "v(xdut.vbp)", "v(xdut.xbuf.src)")


def main():
    # -40 dBm available, as PWL corners so the step limit can stay coarse
    corners, fundamental = pwl_tone(TONE_AMP, TARGET_HZ, TONE_START, TONE_PERIODS)
    port = f"V1 P1 0 dc 0 ac 1 pwl({pwl_text(corners)}) portnum 1 z0 50"
    # cross pair of the active inductor starts unbalanced
    unbalance = ".ic v(xdut.xai.gxa)=0.6 v(xdut.xai.gxb)=0 v(xdut.x)=0.3 v(xdut.xai.xb)=0"
    bench = Testbench.from_environment(Simulator(), PARTS, extra=[port, unbalance])
    simulator = bench.simulator
    tone_stop = corners[-1][0]

    code, _ = bench.trim()
    print(f"trim_code = {code}")
    bench.at_corner(code, ramp_time=RAMP_TIME)

    # one transient, ramp then tone
    simulator.command("save " + " ".join(WATCHED) + " v(rfout) v(vdd) i(vdd)")
    simulator.command(f"tran 5p {tone_stop:g} 0 20n")
    time = np.real(simulator.vector("time"))
    quiet = time < TONE_START

    settle = max(transient.settle_time(time[quiet], np.real(simulator.vector(node))[quiet], 0.0, SETTLE_TOLERANCE)
                 for node in WATCHED)
    print(f"settle_us = {settle * 1e6:.4f}")

    # supply power over the last microsecond before the tone
    window = (time > TONE_START - 1e-6) & quiet
    power = -np.real(simulator.vector("v(vdd)")) * np.real(simulator.vector("i(vdd)"))
    print(f"power_mw = {np.trapezoid(power[window], time[window]) / (time[window][-1] - time[window][0]) * 1e3:.4f}")

    # tone gain, available input against the 50 ohm load
    output = transient.tone_amplitude(time, np.real(simulator.vector("v(rfout)")), TARGET_HZ,
                                      (TONE_START + tone_stop) / 2, tone_stop)
    print(f"gain_db = {20 * np.log10(output / (fundamental / 2)):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
