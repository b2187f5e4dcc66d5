# ==========================================================================
# dac.py    Steps of the trim DAC's output current
# ==========================================================================

import numpy as np

from lna_measure.validate import finite_array


def smallest_step(currents):
    """Smallest step between neighbouring codes, and that step over the mean step.

    currents holds the output current at codes 0, 1, 2 ... in order. The
    mean step is the span over the number of steps, so a DAC whose output
    falls with the code gives a negative span and is refused.
    """
    current = finite_array(currents, "currents", minimum_length=3)
    steps = np.diff(current)
    mean = (current[-1] - current[0]) / steps.size
    if mean <= 0:
        raise ValueError(f"the output does not rise from the first code to the last (span {mean * steps.size:g})")
    index = int(np.argmin(steps))
    return index, float(steps[index]), float(steps[index] / mean)
