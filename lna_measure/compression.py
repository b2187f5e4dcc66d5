# ==========================================================================
# compression.py    Input 1 dB compression point
# ==========================================================================

import numpy as np

from lna_measure.validate import finite_array, finite_number, increasing, same_length


def input_p1db(pin_dbm, pout_dbm):
    """Input power (dBm) where the gain first falls 1 dB below small signal.

    The small-signal gain is the mean of the gains at the two lowest input
    powers. The crossing is interpolated linearly between steps.
    """
    pin = increasing(pin_dbm, "pin_dbm", minimum_length=3)
    pout = finite_array(pout_dbm, "pout_dbm", minimum_length=3)
    same_length(pin, pout, "pin_dbm", "pout_dbm")

    gain = pout - pin
    reference = gain[:2].mean()
    shortfall = gain - (reference - 1.0)
    below = np.flatnonzero(shortfall <= 0)
    if below.size == 0:
        raise ValueError(
            f"gain never fell 1 dB below {reference:.2f} dB up to {pin[-1]:g} dBm "
            f"(least gain {gain.min():.2f} dB)")

    index = int(below[0])
    if index == 0:
        raise ValueError("gain at the lowest input is already 1 dB below the small-signal gain")
    fraction = shortfall[index - 1] / (shortfall[index - 1] - shortfall[index])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def dbm_from_peak_volts(v, ohms=50.0):
    """Power in dBm of a sine of peak amplitude v into ohms."""
    ohms = finite_number(ohms, "ohms", positive=True)
    amplitude = finite_array(v, "v")
    if np.any(amplitude <= 0):
        raise ValueError("peak amplitude must be positive")
    power = 10.0 * np.log10(amplitude ** 2 / (2.0 * ohms) / 1e-3)
    return float(power[0]) if np.ndim(v) == 0 else power


def gain_deviation_db(amplitude, gain, up_to):
    """Largest |gain change| in dB from small signal, up to an amplitude.

    amplitude is the output swing at each step, in increasing order, and
    gain the ratio of output to input there. The first step is the small
    signal. Expansion and compression count alike. The last segment is
    interpolated to up_to, which the steps must reach.
    """
    swing = increasing(amplitude, "amplitude", minimum_length=2)
    ratio = finite_array(gain, "gain", minimum_length=2)
    same_length(swing, ratio, "amplitude", "gain")
    up_to = finite_number(up_to, "up_to", positive=True)
    if np.any(ratio <= 0):
        raise ValueError("gain must be positive")
    if swing[-1] < up_to:
        raise ValueError(f"the largest swing {swing[-1]:g} stays below {up_to:g}")
    if swing[0] >= up_to:
        raise ValueError(f"the smallest swing {swing[0]:g} is not below {up_to:g}")

    deviation = 20.0 * np.log10(ratio / ratio[0])
    inside = swing <= up_to
    last = int(np.flatnonzero(~inside)[0]) if np.any(~inside) else None
    values = list(deviation[inside])
    if last is not None:
        values.append(float(np.interp(up_to, swing[last - 1:last + 1], deviation[last - 1:last + 1])))
    return float(np.max(np.abs(values)))
