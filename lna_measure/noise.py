# ==========================================================================
# noise.py    Noise figure from input-referred noise density
# ==========================================================================

import numpy as np

from lna_measure.rf import value_at
from lna_measure.validate import finite_array, finite_number, increasing, same_length

BOLTZMANN = 1.380649e-23


def noise_figure_db(inoise_density, source_ohms=50.0, t0=290.0, frequency=None, f0=None):
    """Noise figure in dB from ngspice's inoise_spectrum (V/sqrt(Hz)).

    The bench must hold its source resistor and load noiseless (noisy=0),
    so that the whole input-referred density is the amplifier's own. With
    frequency and f0 the density is interpolated at f0 and one figure is
    returned; otherwise one figure per point.
    """
    source_ohms = finite_number(source_ohms, "source_ohms", positive=True)
    t0 = finite_number(t0, "t0", positive=True)
    density = finite_array(inoise_density, "inoise_density")
    if np.any(density < 0):
        raise ValueError("inoise_density holds a negative value")

    if (frequency is None) != (f0 is None):
        raise ValueError("frequency and f0 must be given together")
    if frequency is not None:
        same_length(np.asarray(frequency), density, "frequency", "inoise_density")
        density = np.array([value_at(frequency, density, f0)])

    factor = 1.0 + density ** 2 / (4.0 * BOLTZMANN * t0 * source_ohms)
    figure = 10.0 * np.log10(factor)
    if frequency is not None or np.ndim(inoise_density) == 0:
        return float(figure[0])
    return figure


def noise_figure_curve_db(frequency, inoise_density, source_ohms=50.0, t0=290.0):
    """Frequencies and the noise figure in dB at each, from a .noise sweep."""
    if frequency is None or inoise_density is None:
        raise ValueError("frequency and inoise_density are both needed")
    frequency = increasing(frequency, "frequency")
    if frequency[0] <= 0:
        raise ValueError(f"frequency must be positive, starts at {frequency[0]:g} Hz")
    density = finite_array(inoise_density, "inoise_density", minimum_length=2)
    same_length(frequency, density, "frequency", "inoise_density")
    return frequency, noise_figure_db(density, source_ohms, t0)
