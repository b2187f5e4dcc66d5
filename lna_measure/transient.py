# ==========================================================================
# transient.py    Ringing, settling and tone amplitude
# ==========================================================================

import math

import numpy as np
from scipy.interpolate import CubicSpline

from lna_measure.validate import finite_array, finite_number, increasing, same_length

MINIMUM_WINDOW_POINTS = 3
MINIMUM_POINTS_PER_PERIOD = 10


# ==========================================================================
# Record handling
# ==========================================================================

def _record(time, v):
    time = finite_array(time, "time", minimum_length=MINIMUM_WINDOW_POINTS)
    v = finite_array(v, "v", minimum_length=MINIMUM_WINDOW_POINTS)
    same_length(time, v, "time", "v")

    # ngspice can repeat a time point at a breakpoint, so only a step back is refused
    if np.any(np.diff(time) < 0):
        bad = int(np.flatnonzero(np.diff(time) < 0)[0])
        raise ValueError(f"time steps backwards at index {bad + 1}")
    if time[-1] <= time[0]:
        raise ValueError("time does not advance")
    return time, v


def _window(time, v, start, stop, name):
    """Samples in [start, stop] with interpolated values at both ends."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(
            f"{name} window {start:g} to {stop:g} s is not inside the record "
            f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MINIMUM_WINDOW_POINTS:
        raise ValueError(
            f"{name} window {start:g} to {stop:g} s holds {np.count_nonzero(inside)} "
            f"points, at least {MINIMUM_WINDOW_POINTS} needed")
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_v = np.concatenate(([np.interp(start, time, v)], v[inside],
                               [np.interp(stop, time, v)]))
    return window_time, window_v


def _mean(time, v):
    """Time-weighted mean, because ngspice's steps are uneven."""
    return float(np.trapezoid(v, time) / (time[-1] - time[0]))


# ==========================================================================
# Measurements
# ==========================================================================

def ring_ratio(time, v, t_kick, late_start, late_stop=None):
    """Late ringing over the early response to a kick at t_kick.

    Early: largest |v - v_before| in [t_kick, t_kick + late_start], where
    v_before is the last sample ahead of t_kick. Late: largest
    |v - v_final| in [t_kick + late_start, late_stop or end], where v_final
    is the mean over the last 20% of that window.
    """
    time, v = _record(time, v)
    t_kick = finite_number(t_kick, "t_kick")
    late_start = finite_number(late_start, "late_start", positive=True)
    late_stop = time[-1] if late_stop is None else finite_number(late_stop, "late_stop")

    before = np.flatnonzero(time < t_kick)
    if before.size == 0:
        raise ValueError(f"no sample ahead of the kick at {t_kick:g} s")
    v_before = v[before[-1]]

    boundary = t_kick + late_start
    early_time, early_v = _window(time, v, t_kick, boundary, "early")
    late_time, late_v = _window(time, v, boundary, late_stop, "late")

    tail_start = late_stop - 0.2 * (late_stop - boundary)
    tail_time, tail_v = _window(time, v, tail_start, late_stop, "final value")
    v_final = _mean(tail_time, tail_v)

    early = float(np.max(np.abs(early_v - v_before)))
    late = float(np.max(np.abs(late_v - v_final)))
    if early == 0:
        raise ValueError("v does not move after the kick")
    return late / early


def settle_time(time, v, t_start, tolerance):
    """Time after t_start from which v stays within tolerance of its end value.

    The end value is the mean of the last 5% of the record. Settling that
    only happens inside that last 5% counts as never settling.
    """
    time, v = _record(time, v)
    t_start = finite_number(t_start, "t_start")
    tolerance = finite_number(tolerance, "tolerance", positive=True)

    if t_start < time[0]:
        raise ValueError(f"t_start {t_start:g} s is ahead of the record")
    tail_start = time[-1] - 0.05 * (time[-1] - time[0])
    if t_start >= tail_start:
        raise ValueError(f"t_start {t_start:g} s leaves no record ahead of the last 5%")
    tail_time, tail_v = _window(time, v, tail_start, time[-1], "final value")
    final = _mean(tail_time, tail_v)

    run_time, run_v = _window(time, v, t_start, time[-1], "settling")
    deviation = run_v - final
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0

    last = int(outside[-1])
    if last == len(run_time) - 1:
        raise ValueError(f"v is still outside +/-{tolerance:g} of {final:g} at the end")
    edge = math.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    settled = run_time[last] + fraction * (run_time[last + 1] - run_time[last])
    if settled > tail_start:
        raise ValueError(
            f"v settles only at {settled:g} s, inside the last 5% of the record "
            f"(from {tail_start:g} s)")
    return float(settled - t_start)


def settled_from(time, values, t_start, target, tolerance):
    """Time after t_start from which values stay within tolerance of target.

    values are sparse readings at time, such as a gain read once a tone
    burst. The entry is interpolated between the last reading outside and
    the next. Returns None when the last reading is still outside, because
    then the record only bounds the time from below.
    """
    time, values = _record(time, values)
    t_start = finite_number(t_start, "t_start")
    target = finite_number(target, "target")
    tolerance = finite_number(tolerance, "tolerance", positive=True)

    after = time > t_start
    if not np.any(after):
        raise ValueError(f"no reading after t_start {t_start:g} s; the record ends at {time[-1]:g} s")
    time, deviation = time[after], values[after] - target
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0

    last = int(outside[-1])
    if last == len(time) - 1:
        return None
    edge = math.copysign(tolerance, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - t_start)


def wake_time(time, gain_db, t_rise, settled_time, settled_db, s21_db, tolerance_db):
    """Time after t_rise from which the gain readings stay within
    tolerance_db of settled_db, read once more at settled_time.

    settled_db must lie within tolerance_db of the small-signal s21_db, or
    the amplifier was not awake at settled_time either. Returns the time
    and whether it is only a lower bound: the time of the last reading,
    or of settled_time, while the gain is still outside.
    """
    time, gain_db = _record(time, gain_db)
    settled_time = finite_number(settled_time, "settled_time")
    settled_db = finite_number(settled_db, "settled_db")
    s21_db = finite_number(s21_db, "s21_db")
    tolerance_db = finite_number(tolerance_db, "tolerance_db", positive=True)
    if settled_time <= time[-1]:
        raise ValueError(f"the settled reading at {settled_time:g} s does not follow the last "
                         f"reading at {time[-1]:g} s")

    if abs(settled_db - s21_db) > tolerance_db:
        return settled_time - t_rise, True
    entry = settled_from(time, gain_db, t_rise, settled_db, tolerance_db)
    if entry is None:
        return float(time[-1] - t_rise), True
    return entry, False


def settled_mean(time, v, window, tolerance):
    """Time-weighted mean of v over the last window of the record.

    The window just ahead must give the same mean within tolerance, or v
    is still moving and the reading is refused.
    """
    time, v = _record(time, v)
    window = finite_number(window, "window", positive=True)
    tolerance = finite_number(tolerance, "tolerance", positive=True)

    stop = time[-1]
    last = _mean(*_window(time, v, stop - window, stop, "last"))
    before = _mean(*_window(time, v, stop - 2 * window, stop - window, "earlier"))
    if abs(last - before) > tolerance:
        raise ValueError(
            f"v still moves: mean {before:g} over the window before the last and {last:g} over "
            f"the last, more than {tolerance:g} apart")
    return last


def sampled_settle_time(times, values, t_switch, settled, tolerance):
    """Time after t_switch from the first sample after which every sample
    stays within tolerance of settled.

    The samples are readings at discrete times (a tone's gain read in
    bursts, for one), so the answer is a bound on the sampling grid: the
    first qualifying sample's time less t_switch. Every sample must come
    after the switch, and the last must lie within tolerance, or the
    record shows no settling.
    """
    times = increasing(times, "times", minimum_length=1)
    values = finite_array(values, "values", minimum_length=1)
    same_length(times, values, "times", "values")
    t_switch = finite_number(t_switch, "t_switch")
    settled = finite_number(settled, "settled")
    tolerance = finite_number(tolerance, "tolerance", positive=True)
    if times[0] <= t_switch:
        raise ValueError(f"the first sample at {times[0]:g} s is not after the switch at {t_switch:g} s")

    outside = np.flatnonzero(np.abs(values - settled) > tolerance)
    if outside.size and outside[-1] == len(values) - 1:
        raise ValueError(f"the last sample {values[-1]:g} is still more than {tolerance:g} "
                         f"from {settled:g}")
    first = int(outside[-1]) + 1 if outside.size else 0
    return float(times[first] - t_switch)


def tone_amplitude(time, v, frequency, t_start, t_stop):
    """Peak amplitude of v at frequency over whole periods from t_start.

    The record is resampled uniformly before a single-bin DFT, because
    ngspice's time steps are uneven.
    """
    time, v = _record(time, v)
    frequency = finite_number(frequency, "frequency", positive=True)
    t_start = finite_number(t_start, "t_start")
    t_stop = finite_number(t_stop, "t_stop")

    periods = math.floor((t_stop - t_start) * frequency * (1 + 1e-9))
    if periods < 1:
        raise ValueError(
            f"window {t_start:g} to {t_stop:g} s holds no whole period of {frequency:g} Hz")
    stop = t_start + periods / frequency
    window_time, _ = _window(time, v, t_start, stop, "tone")
    if len(window_time) < MINIMUM_POINTS_PER_PERIOD * periods:
        raise ValueError(
            f"tone window holds {len(window_time)} points for {periods} periods, "
            f"at least {MINIMUM_POINTS_PER_PERIOD} a period needed")

    # Resample by cubic spline, because a linear one loses about 1% of a
    # tone sampled 20 times a period. Repeated time points are dropped.
    first = max(int(np.searchsorted(time, t_start)) - 3, 0)
    last = min(int(np.searchsorted(time, stop, side="right")) + 3, len(time))
    span_time, keep = np.unique(time[first:last][::-1], return_index=True)
    span_v = v[first:last][::-1][keep]
    count = max(64 * periods, 4 * len(window_time))
    uniform_time = t_start + np.arange(count) * (stop - t_start) / count
    uniform_v = CubicSpline(span_time, span_v)(uniform_time)
    phasor = np.sum(uniform_v * np.exp(-2j * np.pi * frequency * (uniform_time - t_start)))
    return float(2.0 * np.abs(phasor) / count)
