# ==========================================================================
# rf.py    Peaks, interpolation, Touchstone and stability
# ==========================================================================

import os
from collections import namedtuple

import numpy as np
import skrf

from lna_measure.validate import finite_array, finite_number, increasing, same_length

Peak = namedtuple("Peak", "frequency value_db at_edge")


def db(x):
    """20*log10|x| of a number or array."""
    array = np.asarray(x)
    if np.any(np.isnan(array)):
        raise ValueError("db() was given NaN")
    with np.errstate(divide="ignore"):
        result = 20.0 * np.log10(np.abs(array))
    return float(result) if result.ndim == 0 else result


def peak(frequency, response):
    """Frequency and dB value of the largest |response|.

    A parabola through the sample maximum and its two neighbours on the dB
    curve refines both. A maximum on the first or last point is returned
    as sampled, with at_edge set.
    """
    frequency = increasing(frequency, "frequency", minimum_length=3)
    response = finite_array(response, "response", minimum_length=3, complex_allowed=True)
    same_length(frequency, response, "frequency", "response")
    if np.all(response == 0):
        raise ValueError("response is zero everywhere")

    level = db(response)
    index = int(np.argmax(level))
    if index == 0 or index == len(level) - 1:
        return Peak(float(frequency[index]), float(level[index]), True)

    f = frequency[index - 1:index + 2]
    y = level[index - 1:index + 2]
    if not np.all(np.isfinite(y)):
        return Peak(float(frequency[index]), float(level[index]), False)

    # vertex of the parabola through three unevenly spaced points
    slope_left = (y[1] - y[0]) / (f[1] - f[0])
    slope_right = (y[2] - y[1]) / (f[2] - f[1])
    curvature = (slope_right - slope_left) / (f[2] - f[0])
    if curvature >= 0:
        return Peak(float(f[1]), float(y[1]), False)
    linear = slope_left - curvature * (f[0] + f[1])
    vertex = -linear / (2.0 * curvature)
    vertex = min(max(vertex, f[0]), f[2])
    value = y[0] + slope_left * (vertex - f[0]) + curvature * (vertex - f[0]) * (vertex - f[1])
    return Peak(float(vertex), float(value), False)


def value_at(frequency, values, f0):
    """values linearly interpolated at f0 (complex allowed)."""
    frequency = increasing(frequency, "frequency")
    values = finite_array(values, "values", minimum_length=2, complex_allowed=True)
    same_length(frequency, values, "frequency", "values")
    f0 = finite_number(f0, "f0")
    if f0 < frequency[0] or f0 > frequency[-1]:
        raise ValueError(
            f"{f0:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.iscomplexobj(values):
        return complex(np.interp(f0, frequency, values.real)
                       + 1j * np.interp(f0, frequency, values.imag))
    return float(np.interp(f0, frequency, values))


def read_touchstone(path):
    """A skrf.Network from a Touchstone file, refusing a bad one."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise FileNotFoundError(f"Touchstone file {path} does not exist")
    try:
        network = skrf.Network(path)
    except Exception as error:
        raise ValueError(f"Touchstone file {path} could not be read: {error}") from error
    if network.f.size == 0:
        raise ValueError(f"Touchstone file {path} holds no frequency points")
    if not np.all(np.isfinite(network.s)):
        raise ValueError(f"Touchstone file {path} holds non-finite S-parameters")
    return network


def two_port(frequency, s, z0=50.0):
    """A skrf.Network from ngspice's vectors s_1_1, s_2_1, s_1_2 and s_2_2."""
    frequency = increasing(frequency, "frequency")
    if not isinstance(s, dict):
        raise ValueError(f"s must map names such as 's_2_1' to vectors, got {type(s).__name__}")
    matrix = np.empty((len(frequency), 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            name = f"s_{row}_{column}"
            if name not in s:
                raise ValueError(f"{name} is missing")
            values = finite_array(s[name], name, complex_allowed=True)
            same_length(frequency, values, "frequency", name)
            matrix[:, row - 1, column - 1] = values
    return skrf.Network(frequency=frequency, s=matrix, z0=finite_number(z0, "z0", positive=True),
                        f_unit="Hz")


def _band(network, fmin, fmax):
    """Indices of a two-port's points from fmin to fmax (inclusive)."""
    if network.nports != 2:
        raise ValueError(f"stability needs a two-port, got {network.nports} ports")
    fmin = finite_number(fmin, "fmin")
    fmax = finite_number(fmax, "fmax")
    if fmax < fmin:
        raise ValueError(f"fmax {fmax:g} Hz is below fmin {fmin:g} Hz")

    # Frequencies read in GHz can land a rounding step off 0.1 GHz, so the
    # band edges get a relative slack of 1e-9.
    slack = 1e-9 * fmax
    inside = (network.f >= fmin - slack) & (network.f <= fmax + slack)
    if not np.any(inside):
        raise ValueError(
            f"no frequency points between {fmin:g} and {fmax:g} Hz "
            f"(the data run from {network.f[0]:g} to {network.f[-1]:g} Hz)")
    return inside


def rollett_k_min(network, fmin=0.1e9, fmax=10e9):
    """Smallest Rollett K of a two-port over fmin to fmax (inclusive)."""
    inside = _band(network, fmin, fmax)
    with np.errstate(divide="ignore", invalid="ignore"):
        k = np.asarray(network.stability)[inside]
    return worst(k, "min")


def delta_max(network, fmin=0.1e9, fmax=10e9):
    """Largest |S11 S22 - S12 S21| over the band; K > 1 needs it below 1."""
    inside = _band(network, fmin, fmax)
    s = network.s[inside]
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return worst(np.abs(delta), "max")


def mu_min(network, fmin=0.1e9, fmax=10e9):
    """Smallest Edwards-Sinsky mu over the band; above 1 alone is unconditional."""
    inside = _band(network, fmin, fmax)
    s = network.s[inside]
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        mu = (1 - np.abs(s[:, 0, 0]) ** 2) / (np.abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0]))
                                             + np.abs(s[:, 0, 1] * s[:, 1, 0]))
    return worst(mu, "min")


def s22_max(network, fmin=0.1e9, fmax=20e9):
    """Largest |S22| over the band; at 1 or more the output shows a negative resistance."""
    inside = _band(network, fmin, fmax)
    return worst(np.abs(network.s[inside, 1, 1]), "max")


def stability(network, fmin=0.1e9, fmax=20e9):
    """Smallest K, smallest mu and largest |S22| of one two-port over the band."""
    return rollett_k_min(network, fmin, fmax), mu_min(network, fmin, fmax), s22_max(network, fmin, fmax)


def rejection_db(tone, response):
    """How far a response lies below the tone that caused it, in dB (positive when below)."""
    tone, response = _magnitude(tone, "tone"), _magnitude(response, "response")
    if tone == 0:
        raise ValueError("the tone is zero")
    if response == 0:
        raise ValueError("the response is exactly zero, so the tone did not reach the circuit")
    return float(20.0 * np.log10(tone / response))


def _magnitude(value, name):
    array = finite_array(value, name, complex_allowed=True)
    if array.size != 1:
        raise ValueError(f"{name} must be one value, got {array.size}")
    return float(abs(array[0]))


def worst(values, sense):
    """min or max of values, refused on an empty list or NaN."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', got {sense!r}")
    array = np.asarray(list(values) if not isinstance(values, np.ndarray) else values,
                       dtype=float)
    if array.size == 0:
        raise ValueError("no values to pick the worst from")
    if np.any(np.isnan(array)):
        raise ValueError(f"values hold NaN at index {int(np.flatnonzero(np.isnan(array))[0])}")
    return float(array.min() if sense == "min" else array.max())
