# ==========================================================================
# test_gain_step.py    Tone bursts and settling read from samples
# ==========================================================================

import math

import numpy as np
import pytest

from lna_measure.stimulus import pwl_bursts, pwl_tone
from lna_measure.transient import sampled_settle_time, tone_amplitude

F0 = 2.44e9


def dense(pairs, count=400000):
    times, values = np.array(pairs).T
    grid = np.linspace(times[0], times[-1], count)
    return grid, np.interp(grid, times, values)


# bursts
@pytest.mark.parametrize("points", [12, 24])
def test_each_burst_carries_the_fundamental(points):
    starts = [10e-9, 40e-9, 200e-9]
    pairs, fundamental = pwl_bursts(0.01, F0, starts, 10, points)
    _, single = pwl_tone(0.01, F0, 10e-9, 10, points)
    assert fundamental == pytest.approx(single)
    grid, values = dense(pairs)
    for start in starts:
        measured = tone_amplitude(grid, values, F0, start + 5 / F0, start + 9 / F0)
        assert measured == pytest.approx(fundamental, rel=3e-3)


def test_line_rests_between_bursts():
    pairs, _ = pwl_bursts(0.01, F0, [10e-9, 40e-9], 10)
    times, values = np.array(pairs).T
    assert np.all(np.diff(times) > 0)
    assert values[0] == 0.0 and times[0] == 0.0
    quiet = (times > 10e-9 + 10 / F0 + 1e-15) & (times < 40e-9 - 1e-15)
    assert not np.any(quiet)
    grid, dense_values = dense(pairs)
    gap = (grid > 10e-9 + 10.5 / F0) & (grid < 39e-9)
    assert np.all(dense_values[gap] == 0.0)


@pytest.mark.parametrize("starts", [[], [10e-9, 12e-9], [12e-9, 10e-9]])
def test_bursts_refuse_overlap_and_no_start(starts):
    with pytest.raises(ValueError):
        pwl_bursts(0.01, F0, starts, 10)


# settling from samples
TIMES = np.array([20e-9, 100e-9, 300e-9, 900e-9])


def exponential(times, start, final, tau, t_switch=0.0):
    return final + (start - final) * np.exp(-(times - t_switch) / tau)


def test_settle_from_exponential_samples():
    # 10 dB to settle from, 0.5 dB tolerance: about 3 time constants
    gains = exponential(TIMES, 16.0, 6.0, 40e-9)
    assert gains[1] - 6.0 > 0.5 and gains[2] - 6.0 < 0.5
    assert sampled_settle_time(TIMES, gains, 0.0, 6.0, 0.5) == pytest.approx(300e-9)
    assert sampled_settle_time(TIMES, -gains, 0.0, -6.0, 0.5) == pytest.approx(300e-9)


def test_settle_counts_from_the_switch():
    shifted = TIMES + 1e-6
    gains = exponential(TIMES, 16.0, 6.0, 10e-9)
    assert sampled_settle_time(shifted, gains, 1e-6, 6.0, 0.5) == pytest.approx(100e-9)


def test_settle_at_the_first_sample():
    assert sampled_settle_time(TIMES, [6.1, 6.0, 5.9, 6.0], 0.0, 6.0, 0.5) == pytest.approx(20e-9)


def test_excursion_after_settling_counts():
    # within tolerance early, outside at 300 ns, back at 900 ns
    assert sampled_settle_time(TIMES, [6.1, 6.2, 7.0, 6.1], 0.0, 6.0, 0.5) == pytest.approx(900e-9)
    assert sampled_settle_time(TIMES, [7.0, 6.1, 6.2, 6.1], 0.0, 6.0, 0.5) == pytest.approx(100e-9)


def test_tolerance_and_reference_matter():
    gains = exponential(TIMES, 16.0, 6.0, 40e-9)
    assert sampled_settle_time(TIMES, gains, 0.0, 6.0, 2.0) == pytest.approx(100e-9)
    with pytest.raises(ValueError, match="last sample"):
        sampled_settle_time(TIMES, gains, 0.0, 7.0, 0.5)


def test_never_settled_fails():
    with pytest.raises(ValueError, match="last sample"):
        sampled_settle_time(TIMES, [16.0, 12.0, 9.0, 7.0], 0.0, 6.0, 0.5)


@pytest.mark.parametrize("times, values, t_switch, tolerance", [
    (TIMES, [6.0, 6.0, 6.0], 0.0, 0.5),
    (TIMES, [6.0, math.nan, 6.0, 6.0], 0.0, 0.5),
    (TIMES[::-1], [6.0, 6.0, 6.0, 6.0], 0.0, 0.5),
    (TIMES, [6.0, 6.0, 6.0, 6.0], 50e-9, 0.5),
    (TIMES, [6.0, 6.0, 6.0, 6.0], 0.0, 0.0),
    ([], [], 0.0, 0.5),
    (TIMES, None, 0.0, 0.5),
    (TIMES, ["6 dB", 6.0, 6.0, 6.0], 0.0, 0.5),
])
def test_garbled_samples_fail(times, values, t_switch, tolerance):
    with pytest.raises(ValueError):
        sampled_settle_time(times, values, t_switch, 6.0, tolerance)
