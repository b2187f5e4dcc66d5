# ==========================================================================
# test_transient.py    Ring ratio, settling and tone amplitude
# ==========================================================================

import math

import numpy as np
import pytest

from lna_measure.transient import (ring_ratio, settle_time, settled_from, settled_mean, tone_amplitude,
                                   wake_time)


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


# settled from, on readings such as a burst's gain
EN_RISE = 30e-9


def wake_readings(tau, sign, spacing=1e-9, stop=3e-6, settled=16.0):
    time = np.arange(EN_RISE + spacing, stop, spacing)
    gain = settled + sign * 25.0 * np.exp(-(time - EN_RISE) / tau)
    return time, gain


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("tau", [0.2e-6, 0.4e-6])
def test_settled_from_exponential(tau, sign):
    time, gain = wake_readings(tau, sign)
    expected = tau * math.log(25.0 / 0.5)
    assert settled_from(time, gain, EN_RISE, 16.0, 0.5) == pytest.approx(expected, rel=0.002)


def test_settled_from_last_entry_after_overshoot():
    time = EN_RISE + np.array([50, 100, 150, 200, 250, 300, 350]) * 1e-9
    gain = np.array([-10.0, 15.8, 16.9, 16.4, 15.9, 16.0, 16.1])
    # inside at 100 ns, out at 150 ns, back in four fifths of the way to 200 ns
    assert settled_from(time, gain, EN_RISE, 16.0, 0.5) == pytest.approx(190e-9, abs=1e-12)


def test_settled_from_never_and_always():
    time, gain = wake_readings(1e-6, -1, spacing=50e-9, stop=2e-6)
    assert settled_from(time, gain, EN_RISE, 16.0, 0.5) is None
    assert settled_from(time, np.full_like(time, 16.2), EN_RISE, 16.0, 0.5) == 0.0


def test_settled_from_ignores_readings_before_start():
    time = np.array([10e-9, 80e-9, 130e-9, 180e-9])
    gain = np.array([16.0, -10.0, 16.1, 16.0])
    assert settled_from(time, gain, EN_RISE, 16.0, 0.5) == pytest.approx(
        80e-9 + 50e-9 * 25.5 / 26.1 - EN_RISE)


@pytest.mark.parametrize("time, gain, t_start, tolerance, message", [
    ([50e-9, 100e-9, 150e-9], [1.0, np.nan, 16.0], EN_RISE, 0.5, "non-finite"),
    ([50e-9, 100e-9, 150e-9], [1.0, 16.0], EN_RISE, 0.5, "points"),
    ([50e-9, 100e-9, 150e-9], [1.0, 16.0, 16.0], 200e-9, 0.5, "no reading after"),
    ([50e-9, 100e-9, 150e-9], [1.0, 16.0, 16.0], EN_RISE, -0.5, "positive"),
    ([150e-9, 100e-9, 50e-9], [1.0, 16.0, 16.0], EN_RISE, 0.5, "backwards"),
    (None, [1.0, 16.0, 16.0], EN_RISE, 0.5, "missing"),
])
def test_settled_from_refuses(time, gain, t_start, tolerance, message):
    with pytest.raises(ValueError, match=message):
        settled_from(time, gain, t_start, 16.0, tolerance)


# wake time, burst readings against a late reading and S21
@pytest.mark.parametrize("sign", [-1, 1])
def test_wake_time_of_an_awake_amplifier(sign):
    time, gain = wake_readings(0.3e-6, sign, spacing=10e-9, stop=2.5e-6, settled=16.1)
    expected = 0.3e-6 * math.log(25.0 / 0.5)
    found, bounded = wake_time(time, gain, EN_RISE, 6e-6, 16.1, 16.0, 0.5)
    assert not bounded
    assert found == pytest.approx(expected, rel=0.005)


def test_wake_time_refers_to_the_late_reading_not_s21():
    time, gain = wake_readings(0.3e-6, -1, spacing=10e-9, stop=2.5e-6, settled=16.4)
    # S21 at 16.0 dB would let 15.5 dB count and give the earlier entry
    found, _ = wake_time(time, gain, EN_RISE, 6e-6, 16.4, 16.0, 0.5)
    assert found == pytest.approx(0.3e-6 * math.log(25.0 / 0.5), rel=0.005)


def test_wake_time_bounds_a_slow_amplifier():
    time, gain = wake_readings(1.5e-6, -1, spacing=100e-9, stop=2.5e-6)
    found, bounded = wake_time(time, gain, EN_RISE, 6e-6, 16.0, 16.0, 0.5)
    assert bounded
    assert found == pytest.approx(time[-1] - EN_RISE)


def test_wake_time_bounds_an_amplifier_asleep_at_the_late_reading():
    time = EN_RISE + 100e-9 * np.arange(1, 26)
    gain = np.full_like(time, -75.0)
    found, bounded = wake_time(time, gain, EN_RISE, 6e-6 + EN_RISE, -75.0, 16.0, 0.5)
    assert bounded
    assert found == pytest.approx(6e-6)


@pytest.mark.parametrize("settled_time, tolerance, message", [
    (2e-6, 0.5, "does not follow"),
    (6e-6, 0.0, "positive"),
    (float("nan"), 0.5, "not finite"),
])
def test_wake_time_refuses(settled_time, tolerance, message):
    time, gain = wake_readings(0.3e-6, -1, spacing=100e-9, stop=2.5e-6)
    with pytest.raises(ValueError, match=message):
        wake_time(time, gain, EN_RISE, settled_time, 16.0, 16.0, tolerance)
    gain[3] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        wake_time(time, gain, EN_RISE, 6e-6, 16.0, 16.0, 0.5)


# settled mean, such as the supply current with EN low
@pytest.mark.parametrize("level", [0.25e-6, -0.25e-6, 4e-6])
def test_settled_mean_after_decay(level):
    time = uneven_time(30e-6, 20e-9, 200e-9, seed=17)
    current = level + 1e-3 * np.exp(-time / 0.5e-6)
    assert settled_mean(time, current, 2e-6, 5e-9) == pytest.approx(level, rel=1e-4)


def test_settled_mean_refuses_a_moving_record():
    time = uneven_time(30e-6, 20e-9, 200e-9, seed=18)
    current = 0.25e-6 + 0.56e-6 * np.exp(-time / 3.7e-6)
    assert settled_mean(time, current, 2e-6, 5e-9) == pytest.approx(0.25e-6, rel=0.01)
    with pytest.raises(ValueError, match="still moves"):
        settled_mean(time[time < 12e-6], current[time < 12e-6], 2e-6, 5e-9)


@pytest.mark.parametrize("window, tolerance, message", [
    (20e-6, 5e-9, "not inside"),
    (0.0, 5e-9, "positive"),
    (2e-6, 0.0, "positive"),
    (2e-6, "five", "not a number"),
])
def test_settled_mean_refuses(window, tolerance, message):
    time = uneven_time(30e-6, 20e-9, 200e-9, seed=19)
    with pytest.raises(ValueError, match=message):
        settled_mean(time, np.full_like(time, 1e-7), window, tolerance)


def test_settled_mean_refuses_garbled_records():
    time = uneven_time(30e-6, 20e-9, 200e-9, seed=20)
    current = np.full_like(time, 1e-7)
    current[-3] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        settled_mean(time, current, 2e-6, 5e-9)
    with pytest.raises(ValueError, match="points"):
        settled_mean(time, np.full(len(time) - 1, 1e-7), 2e-6, 5e-9)
