# ==========================================================================
# test_transient.py    Ring ratio, settling and tone amplitude
# ==========================================================================

import math

import numpy as np
import pytest

from lna_measure.transient import ring_ratio, settle_time, tone_amplitude


def uneven_time(stop, smallest, largest, seed, marks=()):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(2 * stop / (smallest + largest)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(time[time < stop], np.array([stop, *marks]))
    return time


# ring ratio
KICK = 5e-9


def damped_kick(time, amplitude, tau, frequency=1e9, offset=0.9):
    after = time - KICK
    ring = amplitude * np.exp(-after / tau) * np.cos(2 * np.pi * frequency * after)
    return np.where(time < KICK, offset, offset + ring)


@pytest.mark.parametrize("amplitude", [0.05, -0.05])
@pytest.mark.parametrize("tau", [2e-9, 8e-9])
def test_ring_ratio_damped_cosine(amplitude, tau):
    time = uneven_time(60e-9, 5e-12, 30e-12, seed=3, marks=[KICK])
    v = damped_kick(time, amplitude, tau)
    expected = math.exp(-4e-9 / tau)
    assert ring_ratio(time, v, KICK, 4e-9) == pytest.approx(expected, rel=0.01)
    assert ring_ratio(time, v, KICK, 4e-9, late_stop=50e-9) == pytest.approx(expected, rel=0.01)


def test_ring_ratio_measures_from_final_value():
    time = uneven_time(60e-9, 5e-12, 30e-12, seed=4, marks=[KICK])
    step = np.where(time < KICK, 0.0, 0.2)
    v = damped_kick(time, 0.05, 2e-9, offset=0.0) + step
    expected = 0.05 * math.exp(-2.0) / 0.25
    assert ring_ratio(time, v, KICK, 4e-9) == pytest.approx(expected, rel=0.01)


def test_ring_ratio_with_drift_and_earlier_step():
    time = uneven_time(60e-9, 5e-12, 30e-12, seed=16, marks=[1e-9, KICK])
    earlier = np.where(time < 1e-9, -0.4, 0.0)
    slope = -1e5
    drift = np.where(time < KICK, 0.0, slope * (time - KICK))
    v = damped_kick(time, 0.05, 2e-9) + earlier + drift

    # drift settles to its mean over the last 20% of the late window
    late_width = 60e-9 - (KICK + 4e-9)
    final_drift = slope * (60e-9 - 0.1 * late_width - KICK)
    late = 0.05 * math.exp(-2.0) + (slope * 4e-9 - final_drift)
    assert ring_ratio(time, v, KICK, 4e-9) == pytest.approx(late / 0.05, rel=0.01)


@pytest.mark.parametrize("kwargs, message", [
    ({"t_kick": -1e-9}, "ahead of the kick"),
    ({"late_stop": 70e-9}, "not inside"),
    ({"late_start": 0.0}, "positive"),
    ({"late_start": 80e-9}, "not inside"),
])
def test_ring_ratio_refuses_bad_windows(kwargs, message):
    time = uneven_time(60e-9, 5e-12, 30e-12, seed=5, marks=[KICK])
    arguments = {"t_kick": KICK, "late_start": 4e-9}
    arguments.update(kwargs)
    with pytest.raises(ValueError, match=message):
        ring_ratio(time, damped_kick(time, 0.05, 2e-9), **arguments)


def test_ring_ratio_refuses_garbled_records():
    time = uneven_time(60e-9, 5e-12, 30e-12, seed=6, marks=[KICK])
    v = damped_kick(time, 0.05, 2e-9)
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        ring_ratio(time, v, KICK, 4e-9)

    v = damped_kick(time, 0.05, 2e-9)
    with pytest.raises(ValueError, match="points"):
        ring_ratio(time, v[:-1], KICK, 4e-9)
    with pytest.raises(ValueError, match="backwards"):
        ring_ratio(time[::-1], v, KICK, 4e-9)
    with pytest.raises(ValueError, match="holds"):
        ring_ratio([0.0, 1e-9, 2e-9, 20e-9], [0.0, 0.0, 1.0, 1.0], 1.5e-9, 4e-9)


# settle time
def supply_ramp(time, start, tau, begin, end):
    after = np.clip(time - start, 0.0, None)
    return end + (begin - end) * np.exp(-after / tau)


@pytest.mark.parametrize("begin, end", [(0.0, 1.8), (1.8, 0.6)])
def test_settle_time_exponential(begin, end):
    time = uneven_time(10e-6, 2e-9, 20e-9, seed=8)
    tau = 0.2e-6
    v = supply_ramp(time, 1e-6, tau, begin, end)
    tolerance = 0.01 * abs(end - begin)
    expected = tau * math.log(100)
    assert settle_time(time, v, 1e-6, tolerance) == pytest.approx(expected, rel=0.005)
    assert settle_time(time, v, 0.5e-6, tolerance) == pytest.approx(expected + 0.5e-6, rel=0.005)


def test_settle_time_already_settled():
    time = uneven_time(10e-6, 2e-9, 20e-9, seed=9)
    v = supply_ramp(time, 1e-6, 0.2e-6, 0.0, 1.8)
    assert settle_time(time, v, 5e-6, 0.018) == 0.0


@pytest.mark.parametrize("shape", ["oscillation", "ramp"])
def test_settle_time_never_settles(shape):
    time = uneven_time(10e-6, 2e-9, 20e-9, seed=10)
    if shape == "oscillation":
        v = 1.0 + 0.1 * np.sin(2 * np.pi * 3e6 * time)
    else:
        v = 0.18e6 * time
    with pytest.raises(ValueError, match="last 5%|at the end"):
        settle_time(time, v, 0.0, 0.018)


@pytest.mark.parametrize("t_start, tolerance, message", [
    (-1e-6, 0.01, "ahead of the record"),
    (9.8e-6, 0.01, "last 5%"),
    (1e-6, 0.0, "positive"),
    (float("nan"), 0.01, "not finite"),
])
def test_settle_time_refuses(t_start, tolerance, message):
    time = uneven_time(10e-6, 2e-9, 20e-9, seed=12)
    with pytest.raises(ValueError, match=message):
        settle_time(time, supply_ramp(time, 1e-6, 0.2e-6, 0.0, 1.8), t_start, tolerance)


# tone amplitude
FREQUENCY = 2.44e9


def tone(time):
    return (0.7 + 0.3 * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
            + 0.1 * np.sin(2 * np.pi * 2 * FREQUENCY * time)
            + 0.05 * np.cos(2 * np.pi * 3 * FREQUENCY * time))


def test_tone_amplitude_uneven_record():
    time = uneven_time(12e-9, 4e-12, 30e-12, seed=13)
    assert tone_amplitude(time, tone(time), FREQUENCY, 2e-9, 10e-9) == pytest.approx(0.3, rel=0.005)
    stop = 2e-9 + 19 / FREQUENCY
    assert tone_amplitude(time, tone(time), 2 * FREQUENCY, 2e-9, stop) == pytest.approx(
        0.1, rel=0.005)


def test_tone_amplitude_uses_whole_periods():
    time = uneven_time(12e-9, 4e-12, 30e-12, seed=14)
    stop = 2e-9 + 8.5 / FREQUENCY
    assert tone_amplitude(time, tone(time), FREQUENCY, 2e-9, stop) == pytest.approx(0.3, rel=0.005)


@pytest.mark.parametrize("t_start, t_stop, step, message", [
    (2e-9, 2.2e-9, 10e-12, "no whole period"),
    (2e-9, 14e-9, 10e-12, "not inside"),
    (-1e-9, 5e-9, 10e-12, "not inside"),
    (2e-9, 10e-9, 60e-12, "a period needed"),
])
def test_tone_amplitude_refuses(t_start, t_stop, step, message):
    time = np.arange(0.0, 12e-9 + step / 2, step)
    with pytest.raises(ValueError, match=message):
        tone_amplitude(time, tone(time), FREQUENCY, t_start, t_stop)


def test_tone_amplitude_refuses_nan():
    time = uneven_time(12e-9, 4e-12, 30e-12, seed=15)
    v = tone(time)
    v[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        tone_amplitude(time, v, FREQUENCY, 2e-9, 10e-9)
