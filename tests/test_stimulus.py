# ==========================================================================
# test_stimulus.py    PWL tone and bursts
# ==========================================================================

import numpy as np
import pytest

from lna_measure.stimulus import pwl_bursts, pwl_text, pwl_tone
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


# bursts
STARTS = [5e-9, 30e-9, 80e-9]


def test_each_burst_carries_the_fundamental():
    pairs, fundamental = pwl_bursts(0.01, 2.44e9, STARTS, 32, 12)
    grid, values = dense(pairs)
    for start in STARTS:
        stop = start + 32 / 2.44e9
        measured = tone_amplitude(grid, values, 2.44e9, stop - 8 / 2.44e9, stop)
        assert measured == pytest.approx(fundamental, rel=2e-3)
    assert fundamental == pytest.approx(pwl_tone(0.01, 2.44e9, 5e-9, 32, 12)[1])


def test_bursts_rest_at_zero_between():
    pairs, _ = pwl_bursts(0.01, 2.44e9, STARTS[::-1], 32, 12)
    times, values = np.array(pairs).T
    assert times[0] == 0.0
    assert np.all(np.diff(times) > 0)
    assert len(times) == 1 + 3 * (32 * 12 + 1)
    assert values[-1] == 0.0
    grid, level = dense(pairs)
    between = (grid > 5e-9 + 32 / 2.44e9) & (grid < 30e-9)
    assert np.count_nonzero(between) > 1000
    assert np.all(level[between] == 0.0)


@pytest.mark.parametrize("starts", [[], [5e-9, 10e-9], [5e-9, 5e-9]])
def test_bursts_refuse_overlap_and_none(starts):
    with pytest.raises(ValueError):
        pwl_bursts(0.01, 2.44e9, starts, 32)
