# ==========================================================================
# test_compression.py    Input P1dB and power conversion
# ==========================================================================

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from lna_measure.compression import dbm_from_peak_volts, gain_deviation_db, input_p1db
from lna_measure.transient import tone_amplitude


def peak_volts(dbm, ohms=50.0):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


# power conversion
def test_dbm_from_peak_volts():
    assert dbm_from_peak_volts(1.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm_from_peak_volts(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-9)
    assert dbm_from_peak_volts(1.0, ohms=100.0) == pytest.approx(10 * math.log10(5), abs=1e-9)
    assert np.allclose(dbm_from_peak_volts(np.array([1.0, 0.1])), [10.0, -10.0])


@pytest.mark.parametrize("v, ohms", [(0.0, 50.0), (-1.0, 50.0), (float("nan"), 50.0), (1.0, 0.0)])
def test_dbm_refuses(v, ohms):
    with pytest.raises(ValueError):
        dbm_from_peak_volts(v, ohms)


# cubic compression with a closed-form P1dB
def test_cubic_p1db():
    gain = 10.0
    target_dbm = -27.0
    amplitude_1db = peak_volts(target_dbm)
    cubic = gain * (4.0 / 3.0) * (1 - 10 ** (-1 / 20)) / amplitude_1db ** 2

    pin = np.arange(-45.0, -21.5, 1.0)
    amplitude = np.array([peak_volts(p) for p in pin])
    output = gain * amplitude - 0.75 * cubic * amplitude ** 3
    assert input_p1db(pin, dbm_from_peak_volts(output)) == pytest.approx(target_dbm, abs=0.1)


# tanh compression measured from tone records
def tanh_fundamental(amplitude, gain, saturation):
    integral, _ = quad(lambda phase: saturation * math.tanh(gain * amplitude * math.sin(phase)
                                                            / saturation) * math.sin(phase),
                       0, 2 * math.pi, limit=200)
    return integral / math.pi


def test_tanh_p1db_from_tones():
    gain, saturation, frequency = 8.0, 0.3, 2.44e9
    expected_amplitude = brentq(
        lambda a: tanh_fundamental(a, gain, saturation) / (gain * a) - 10 ** (-1 / 20),
        1e-4, 1.0)
    expected_dbm = dbm_from_peak_volts(expected_amplitude)

    rng = np.random.default_rng(11)
    steps = rng.uniform(2e-12, 18e-12, 1200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    pin = np.arange(-45.0, -14.5, 1.0)
    pout = []
    for level in pin:
        vin = peak_volts(level) * np.sin(2 * np.pi * frequency * time)
        vout = saturation * np.tanh(gain * vin / saturation)
        pout.append(dbm_from_peak_volts(tone_amplitude(time, vout, frequency, 2e-9, 10e-9)))
    assert input_p1db(pin, pout) == pytest.approx(expected_dbm, abs=0.1)


def test_first_crossing_is_taken():
    pin = [-40, -35, -30, -25, -20, -15]
    gain = [20.0, 20.0, 18.5, 20.0, 18.0, 17.0]
    pout = [p + g for p, g in zip(pin, gain)]
    assert input_p1db(pin, pout) == pytest.approx(-30 - 5 * 0.5 / 1.5, abs=1e-9)


def test_reference_is_mean_of_two_lowest():
    pin = [-40, -35, -30, -25]
    gain = [20.4, 19.6, 19.3, 18.5]
    pout = [p + g for p, g in zip(pin, gain)]
    assert input_p1db(pin, pout) == pytest.approx(-30 + 5 * 0.3 / 0.8, abs=1e-9)


# refused inputs
@pytest.mark.parametrize("pin, pout, message", [
    ([-40, -35, -30], [-20, -15, -10], "never fell"),
    ([-40, -35], [-20, -16], "at least 3"),
    ([-40, -30, -35], [-20, -10, -16], "increasing"),
    ([-40, -35, -30], [-20, float("nan"), -12], "non-finite"),
    ([-40, -35, -30], [-20, -15], "points"),
    ([-40, -35, -30], ["a", "b", "c"], "numeric"),
])
def test_refuses_bad_sweep(pin, pout, message):
    with pytest.raises(ValueError, match=message):
        input_p1db(pin, pout)


# gain deviation at X
def test_gain_deviation_of_a_cubic():
    # y = a x (1 + b x^2): the describing-function gain is a (1 + 3/4 b A^2)
    a, b = 2.0, 20.0
    drive = np.array([0.002, 0.02, 0.04, 0.06, 0.08])
    gain = a * (1 + 0.75 * b * drive ** 2)
    swing = gain * drive
    expected = 20 * math.log10(gain[3] / gain[0])
    assert gain_deviation_db(swing, gain, swing[3]) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(0.4568, abs=1e-3)


@pytest.mark.parametrize("gain, expected", [
    ([1.0, 1.05, 0.80, 0.90], 20 * math.log10(1 / 0.80)),
    ([1.0, 0.95, 1.25, 0.90], 20 * math.log10(1.25)),
])
def test_gain_deviation_takes_either_sign(gain, expected):
    assert gain_deviation_db([0.01, 0.05, 0.10, 0.20], gain, 0.15) == pytest.approx(expected, abs=1e-9)


def test_gain_deviation_interpolates_to_the_limit():
    # 0 dB at 0.1, 2 dB at 0.2: 1 dB at the limit of 0.15
    gain = [1.0, 1.0, 10 ** (2 / 20)]
    assert gain_deviation_db([0.01, 0.1, 0.2], gain, 0.15) == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("swing, gain, limit, message", [
    ([0.01, 0.05, 0.10], [1.0, 1.0, 1.0], 0.15, "stays below"),
    ([0.20, 0.25, 0.30], [1.0, 1.0, 1.0], 0.15, "not below"),
    ([0.01, 0.20, 0.10], [1.0, 1.0, 1.0], 0.15, "increasing"),
    ([0.01, 0.20], [1.0, -1.0], 0.15, "positive"),
    ([0.01, 0.20], [1.0], 0.15, "points"),
    ([0.01, 0.20], [1.0, float("nan")], 0.15, "non-finite"),
    (None, [1.0, 1.0], 0.15, "missing"),
])
def test_gain_deviation_refuses(swing, gain, limit, message):
    with pytest.raises(ValueError, match=message):
        gain_deviation_db(swing, gain, limit)
