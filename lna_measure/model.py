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


def deck(values, temp, extra=()):
    """The model between two 50 ohm ports; extra lines go before .end."""
    return "\n".join([
        "* LNA model",
        card(values),
        "NLNA   P1     P2     lna_behavioural",
        "V1     P1     0      dc 0 ac 1 portnum 1 z0 50",
        "V2     P2     0      dc 0 ac 0 portnum 2 z0 50",
        f".temp {temp:g}",
        *extra,
        ".end",
    ])
