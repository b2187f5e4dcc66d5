# ==========================================================================
# validate.py    Input checks shared by the measurements
# ==========================================================================

import numpy as np


def finite_array(values, name, minimum_length=1, complex_allowed=False):
    """A 1-D float (or complex) copy of values, refused if NaN or short."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.array(values, dtype=complex if complex_allowed else float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name} has {array.size} points, at least {minimum_length} needed")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} holds a non-finite value at index {bad}")
    if complex_allowed and not np.iscomplexobj(values) and np.all(array.imag == 0):
        return array.real
    return array


def increasing(values, name, minimum_length=2):
    """A finite, strictly increasing float array."""
    array = finite_array(values, name, minimum_length)
    steps = np.diff(array)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"{name} is not strictly increasing at index {bad + 1}")
    return array


def same_length(first, second, first_name, second_name):
    if len(first) != len(second):
        raise ValueError(
            f"{first_name} has {len(first)} points but {second_name} has {len(second)}")


def finite_number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number
