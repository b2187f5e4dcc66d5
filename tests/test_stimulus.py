# ==========================================================================
# test_stimulus.py    PWL tone
# ==========================================================================

import numpy as np
import pytest

from lna_measure.stimulus import pwl_text, pwl_tone
from lna_measure.transient import tone_amplitude


def dense(pairs, count=200000):
    times, values = np.array(pairs).T
    grid = np.linspace(times[0], times[-1], count)
    return grid, np.interp(grid, times, values)


@pytest.mark.parametrize("points", [12, 24])
def test_fundamental_of_pwl(points):
    pairs, fundamental = pwl_tone(0.01, 2.44e9, 8e-9, 30, points)
    grid, values = dense(pairs)
    measured = tone_amplitude(grid, values, 2.44e9, 10e-9, 8e-9 + 29 / 2.44e9)
    assert measured == pytest.approx(fundamental, rel=2e-3)
    assert fundamental < 0.01


def test_starts_quiet_and_ends_at_zero():
    pairs, _ = pwl_tone(0.01, 2.44e9, 8e-6, 5)
    assert pairs[0] == (0.0, 0.0)
    assert pairs[1][0] == pytest.approx(8e-6)
    assert pairs[-1][1] == 0.0
    assert pwl_text(pairs[:1]) == "0.000000e+00 0.000000e+00"


@pytest.mark.parametrize("arguments", [(0, 2.44e9, 0, 5), (0.01, -1, 0, 5), (0.01, 2.44e9, 0, 0), (0.01, 2.44e9, -1, 5)])
def test_garbled_arguments(arguments):
    with pytest.raises(ValueError):
        pwl_tone(*arguments)
