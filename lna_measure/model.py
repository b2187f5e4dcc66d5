# ==========================================================================
# model.py    Fits and decks of the behavioural LNA model
# ==========================================================================

import math
from collections import namedtuple

import numpy as np
from scipy.optimize import least_squares

from lna_measure.validate import finite_array, finite_number, increasing, same_length

MODULE = "lna_model"
PORT_OHMS = 50.0

Tank = namedtuple("Tank", "r l rl c error")
Lowpass = namedtuple("Lowpass", "gain fn qn error")


class FitError(ValueError):
    """The data does not fit the model's form."""


def _checked(frequency, response, name, minimum_length):
    frequency = increasing(frequency, "frequency", minimum_length=minimum_length)
    response = finite_array(response, name, minimum_length=minimum_length, complex_allowed=True)
    same_length(frequency, response, "frequency", name)
    if frequency[0] <= 0:
        raise FitError("frequencies must be positive")
    return frequency, response


# ==========================================================================
# X: C and R to ground, L with its series loss
# ==========================================================================

def tank_admittance(frequency, r, l, rl, c):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / r + 1j * omega * c + 1 / (rl + 1j * omega * l)


def tank_resonance(tank):
    return 1 / (2 * math.pi * math.sqrt(tank.l * tank.c))


def fit_tank(frequency, admittance, tolerance=0.05):
    """R, L, rl and C of the admittance at X, and the rms relative error.

    The start comes from Levy's linearisation. With k = 1 + G rl,
    Y (rl + jwL) = k + jw (G L + C rl) - w^2 C L, and divided by k it is
    linear in rl/k, L/k, (G L + C rl)/k and C L/k. A least-squares fit of
    the relative error of Y, in logs so that every value stays positive,
    then refines it. A fit worse than tolerance, or any value that is not
    positive, raises FitError.
    """
    frequency, admittance = _checked(frequency, admittance, "admittance", 6)
    omega_ref = 2 * np.pi * float(np.sqrt(frequency[0] * frequency[-1]))
    w = 2 * np.pi * frequency / omega_ref
    y = admittance

    # Levy: Y a + j w Y b - j w d + w^2 e = 1, with b, d and e scaled by omega_ref
    rows_real = np.column_stack([y.real, -w * y.imag, np.zeros_like(w), w ** 2])
    rows_imag = np.column_stack([y.imag, w * y.real, -w, np.zeros_like(w)])
    matrix = np.vstack([rows_real, rows_imag])
    target = np.concatenate([np.ones_like(w), np.zeros_like(w)])
    a, b, d, e = np.linalg.lstsq(matrix, target, rcond=None)[0]
    if not (b > 0 and e > 0):
        raise FitError("the admittance has no parallel resonance in the band")
    m = (d - e * a / b) * a / b if a > 0 else 0.0
    k = 1 / (1 - m) if m < 1 else 1.0
    rl, l, c = a * k, b * k / omega_ref, e / (b * omega_ref)
    g = (k - 1) / rl if rl > 0 and k > 1 else float(np.min(y.real))
    start = np.log([max(g, 1e-9), l, max(rl, 1e-3 * omega_ref * l), c])

    def residual(logs):
        g, l, rl, c = np.exp(logs)
        ratio = tank_admittance(frequency, 1 / g, l, rl, c) / y - 1
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    g, l, rl, c = np.exp(result.x)
    error = float(np.sqrt(np.mean(residual(result.x) ** 2) * 2))
    if not result.success or error > tolerance:
        raise FitError(f"the tank fits the admittance to {error:.3f} rms, over {tolerance}")
    return Tank(1 / g, l, rl, c, error)


# ==========================================================================
# gm and its input network: a second-order low-pass in magnitude
# ==========================================================================

def lowpass_magnitude(frequency, gain, fn, qn):
    x = np.asarray(frequency, dtype=float) / fn
    return gain / np.sqrt((1 - x ** 2) ** 2 + (x / qn) ** 2)


def fit_lowpass(frequency, transfer, tolerance=0.02):
    """Gain, fn and qn of |transfer| as a second-order low-pass.

    1/|H|^2 = (1 + (1/qn^2 - 2) x^2 + x^4)/gain^2 with x = f/fn is linear in
    f^2 and f^4, so a straight least-squares fit gives all three. Only the
    magnitude is fitted, because S21's peak is a magnitude.
    """
    frequency, transfer = _checked(frequency, transfer, "transfer", 4)
    if np.any(transfer == 0):
        raise FitError("the transfer is zero at some frequency")
    f_ref = float(np.sqrt(frequency[0] * frequency[-1]))
    u = (frequency / f_ref) ** 2
    inverse = 1 / np.abs(transfer) ** 2
    scale = float(np.mean(inverse))
    matrix = np.column_stack([np.ones_like(u), u, u ** 2])
    a, b, c = np.linalg.lstsq(matrix, inverse / scale, rcond=None)[0] * scale
    if not (a > 0 and c > 0):
        raise FitError("the transfer does not roll off as a second-order low-pass")
    fn = f_ref * (a / c) ** 0.25
    inverse_q2 = b / a * (fn / f_ref) ** 2 + 2
    if inverse_q2 <= 0:
        raise FitError("the transfer peaks too sharply for a second-order low-pass")
    fit = Lowpass(1 / math.sqrt(a), fn, 1 / math.sqrt(inverse_q2), 0.0)
    error = float(np.sqrt(np.mean((lowpass_magnitude(frequency, *fit[:3]) / np.abs(transfer) - 1) ** 2)))
    if error > tolerance:
        raise FitError(f"the low-pass fits the transfer to {error:.3f} rms, over {tolerance}")
    return fit._replace(error=error)


# ==========================================================================
# model card and deck
# ==========================================================================

def transconductance(gm_from_source, rin=PORT_OHMS):
    """The model's gm, from the current into X per volt behind the 50 ohm port.

    The model's input is rin to ground, so V(rfin) is rin/(rin + 50) of the
    source voltage.
    """
    finite_number(gm_from_source, "gm_from_source", positive=True)
    return gm_from_source * (rin + PORT_OHMS) / rin


def parameters(tank, lowpass, av, vdd, temp, rin=PORT_OHMS, isat=None):
    """The model card's parameters, fitted at one code, supply and temperature."""
    values = {"rin": rin, "fn": lowpass.fn, "qn": lowpass.qn,
              "gm": transconductance(lowpass.gain, rin),
              "r": tank.r, "l": tank.l, "rl": tank.rl, "c": tank.c,
              "av": av, "vdd": vdd, "vnom": vdd, "tnom": temp}
    if isat is not None:
        values["isat"] = isat
    for name, value in values.items():
        finite_number(value, name, positive=name not in ("tnom",))
    return values


def card(values, name="lna_behavioural"):
    fields = " ".join(f"{key}={value:.8g}" for key, value in values.items())
    return f".model {name} {MODULE} {fields}"


def deck(values, temp, tone=0.0, extra=()):
    """The model between two 50 ohm ports, port 1 carrying a 2.44 GHz tone
    of amplitude tone behind its 50 ohm; extra lines go before .end."""
    return "\n".join([
        "* LNA model",
        card(values),
        "NLNA   P1     P2     lna_behavioural",
        f"V1     P1     0      dc 0 ac 1 sin(0 {tone:g} 2.44e9) portnum 1 z0 50",
        "V2     P2     0      dc 0 ac 0 portnum 2 z0 50",
        f".temp {temp:g}",
        *extra,
        ".end",
    ])


# ==========================================================================
# compression of the gm stage: isat of isat tanh(gm v / isat)
# ==========================================================================

def tanh_describing(x):
    """Fundamental of tanh(x sin t) over x, 1 at small x."""
    x = np.atleast_1d(np.asarray(x, dtype=float))
    angle = (np.arange(512) + 0.5) * 2 * np.pi / 512
    fundamental = 2 * np.mean(np.tanh(np.outer(x, np.sin(angle))) * np.sin(angle), axis=1)
    with np.errstate(invalid="ignore", divide="ignore"):
        result = np.where(x > 1e-9, fundamental / np.where(x > 1e-9, x, 1), 1.0)
    return result


def fit_saturation(amplitudes, currents, lowest_db=0.1, highest_db=3.0):
    """isat from the fundamental current into X against the drive amplitude.

    The lowest drive gives the small-signal gm. Each level compressed by
    lowest_db to highest_db gives isat through the describing function of
    tanh, and the median is returned. Levels that expand are not used.
    """
    amplitudes = increasing(amplitudes, "amplitudes", minimum_length=3)
    currents = np.abs(finite_array(currents, "currents", minimum_length=3, complex_allowed=True))
    same_length(amplitudes, currents, "amplitudes", "currents")
    if amplitudes[0] <= 0 or np.any(currents == 0):
        raise FitError("amplitudes and currents must be positive")
    small = currents[0] / amplitudes[0]
    if abs(rf_db(currents[1] / amplitudes[1] / small)) > lowest_db:
        raise FitError("the two lowest levels differ in gain, so the lowest is not small-signal")

    grid = np.linspace(1e-3, 6, 3000)
    shape = tanh_describing(grid)
    estimates = []
    for amplitude, current in zip(amplitudes, currents):
        loss = -rf_db(current / amplitude / small)
        if lowest_db <= loss <= highest_db:
            x = float(np.interp(-current / amplitude / small, -shape, grid))
            estimates.append(small * amplitude / x)
    if not estimates:
        raise FitError(f"no level is compressed by {lowest_db} to {highest_db} dB")
    return float(np.median(estimates))


def rf_db(ratio):
    return 20 * math.log10(abs(ratio))


# ==========================================================================
# drift with temperature and supply
# ==========================================================================

DRIFTING = ("gm", "r", "l", "rl", "c", "av")


def fit_drift(cards, vnom, tnom):
    """tc1, tc2 and vc1 of each drifting value, from cards fitted at
    (vnom, tnom), at two more temperatures on vnom and two more supplies on
    tnom: {(vdd, temp): card}. The temperature law goes exactly through its
    three points, and vc1 is the slope between the two supplies."""
    if (vnom, tnom) not in cards:
        raise FitError(f"no card at the fit point {vnom} V, {tnom} C")
    temps = sorted(t for v, t in cards if v == vnom and t != tnom)
    supplies = sorted(v for v, t in cards if t == tnom and v != vnom)
    if len(temps) != 2 or len(supplies) != 2:
        raise FitError("drift needs two more temperatures and two more supplies")
    nominal = cards[(vnom, tnom)]
    coefficients = {}
    for name in DRIFTING:
        base = nominal[name]
        dt = np.array(temps, dtype=float) - tnom
        ratio = np.array([cards[(vnom, t)][name] / base - 1 for t in temps])
        tc1, tc2 = np.linalg.solve(np.column_stack([dt, dt ** 2]), ratio)
        low, high = (cards[(v, tnom)][name] for v in supplies)
        coefficients[f"{name}_tc1"] = float(tc1)
        coefficients[f"{name}_tc2"] = float(tc2)
        coefficients[f"{name}_vc1"] = float((high - low) / (base * (supplies[1] - supplies[0])))
    return coefficients


# ==========================================================================
# block simulations that the model is fitted from
# ==========================================================================

CHAIN_PARTS = ["benches/parts/lna_testbench.spice", "benches/parts/drive_kick.spice"]
TANK_PARTS = ["benches/parts/ai_testbench.spice", "benches/parts/drive_kick.spice"]
GM_PARTS = ["benches/parts/gm_testbench.spice", "benches/parts/drive_kick.spice"]
GM_STEP_PARTS = ["benches/parts/gm_testbench.spice", "benches/parts/drive_steps.spice"]
TONE_HZ = 2.44e9

# The AI's loss falls with frequency, so X is fitted within 15% of its peak.
FIT_SPAN = 0.15


def ac_sweep(simulator, sweep, *vectors):
    start, stop, points = sweep
    simulator.command(f"ac lin {points:d} {start:g} {stop:g}")
    frequency = np.real(simulator.vector("frequency"))
    found = [simulator.vector(name) for name in vectors]
    simulator.command("destroy all")
    return (frequency, *found)


def available_volts(dbm):
    """Amplitude behind the 50 ohm port for this available power."""
    return np.sqrt(8 * PORT_OHMS * 10 ** (np.asarray(dbm, dtype=float) / 10) * 1e-3)


def trimmed_chain(simulator):
    """The whole chain after the production trim, in a session that has the
    compiled model; prints the code."""
    from lna_measure.testbench import Testbench
    if not simulator.osdi:
        raise FitError("no compiled model: [spice] osdi names none")
    chain = Testbench.from_environment(simulator, CHAIN_PARTS)
    code, _ = chain.trim()
    print(f"trim_code = {code}")
    return chain, code


class Blocks:
    """lna_ai with lna_dac and its load at X, and the fixture with lna_input
    and lna_gain into a held X, at the points that a fit asks for."""

    def __init__(self, simulator, sweep):
        from lna_measure.testbench import Testbench
        self.simulator = simulator
        self.sweep = sweep
        self._testbench = Testbench

    def _load(self, parts, extra=()):
        # loaded afresh each time, because a model deck may have replaced it
        return self._testbench.from_environment(self.simulator, parts, extra=extra)

    def tank(self, codes, vdd, temp):
        """{code: (Tank, av, band)} at one supply and temperature."""
        bench = self._load(TANK_PARTS, ["IPROBE 0 X dc 0 ac 0"])
        found = {}
        for index, code in enumerate(codes):
            if index == 0:
                bench.set_point(vdd, temp, code)
            else:
                bench.switch_code(code)
            self.simulator.command("alter @v1[acmag]=0")
            self.simulator.command("alter @iprobe[acmag]=1")
            frequency, z, out = ac_sweep(self.simulator, self.sweep, "v(x)", "v(rfout)")
            centre = frequency[int(np.argmax(np.abs(z)))]
            band = (frequency >= (1 - FIT_SPAN) * centre) & (frequency <= (1 + FIT_SPAN) * centre)
            av = float(np.abs(out / z)[int(np.argmax(np.abs(z)))])
            found[code] = (fit_tank(frequency[band], 1 / z[band]), av, (frequency[band][0], frequency[band][-1]))
        return found

    def gm(self, vdd, temp, band):
        """Low-pass fit of the current into X per volt behind the port, within band."""
        bench = self._load(GM_PARTS)
        bench.set_point(vdd, temp, 0)
        frequency, current = ac_sweep(self.simulator, self.sweep, "i(vx)")
        inside = (frequency >= band[0]) & (frequency <= band[1])
        return fit_lowpass(frequency[inside], current[inside])

    def saturation(self, vdd, temp, levels_dbm, stop=20e-9, window=8e-9):
        """isat from one constant tone a run, read over the run's last window."""
        from lna_measure import transient
        bench = self._load(GM_STEP_PARTS)
        amplitudes = available_volts(levels_dbm)
        currents = []
        for amplitude in amplitudes:
            bench.set_point(vdd, temp, 0, **{f"step{index}": amplitude for index in range(6)})
            self.simulator.command("save i(vx)")
            self.simulator.command(f"tran 10p {stop:g} 0 20p")
            time = np.real(self.simulator.vector("time"))
            current = np.real(self.simulator.vector("i(vx)"))
            currents.append(transient.tone_amplitude(time, current, TONE_HZ, stop - window, stop))
            self.simulator.command("destroy all")
        return fit_saturation(amplitudes, currents), amplitudes, np.array(currents)

    def card(self, code, vdd, temp):
        """The model card at one code, supply and temperature, with its fits."""
        tank, av, band = self.tank([code], vdd, temp)[code]
        lowpass = self.gm(vdd, temp, band)
        return parameters(tank, lowpass, av, vdd, temp), tank, lowpass


def model_peak(simulator, values, temp, sweep):
    """S21 peak of the compiled model between 50 ohm ports."""
    from lna_measure import rf
    simulator.load(deck(values, temp))
    start, stop, points = sweep
    simulator.command(f"sp lin {points:d} {start:g} {stop:g}")
    found = rf.peak(np.real(simulator.vector("frequency")), simulator.vector("s_2_1"))
    simulator.command("destroy all")
    return found
