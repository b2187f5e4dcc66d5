# ==========================================================================
# stimulus.py    Piecewise-linear tone for long transients
# ==========================================================================

import math

import numpy as np


def pwl_tone(amplitude, frequency, start, periods, points_per_period=24):
    """A sine burst as PWL corners, and the amplitude of its fundamental.

    Every corner is a breakpoint, so ngspice resolves the tone even where
    its step limit is set for microseconds of settling. Linear segments
    between N samples a period scale the fundamental by sinc(1/N)^2.
    """
    if amplitude <= 0 or frequency <= 0 or periods < 1 or points_per_period < 8 or start < 0:
        raise ValueError("pwl_tone needs positive amplitude and frequency, a period or more, "
                         "8 or more points a period and a start at or after 0")
    count = int(round(periods * points_per_period))
    step = 1.0 / (frequency * points_per_period)
    times = start + step * np.arange(count + 1)
    values = amplitude * np.sin(2 * math.pi * frequency * (times - start))
    values[-1] = 0.0
    if start > 0:
        times, values = np.concatenate(([0.0], times)), np.concatenate(([0.0], values))
    shrink = (math.sin(math.pi / points_per_period) / (math.pi / points_per_period)) ** 2
    return list(zip(times, values)), amplitude * shrink


def pwl_text(pairs):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in pairs)


def pwl_bursts(amplitude, frequency, starts, periods, points_per_period=24):
    """Sine bursts at each start as PWL corners, and the fundamental of each.

    Every burst is pwl_tone's, so it starts at phase 0 and ends at zero,
    and the line rests at 0 V between them. A burst may not run into the
    next one.
    """
    starts = [float(start) for start in starts]
    if not starts:
        raise ValueError("pwl_bursts needs at least one start")
    length = periods / frequency if frequency > 0 else 0.0
    for earlier, later in zip(starts, starts[1:]):
        if later < earlier + length:
            raise ValueError(f"the burst at {later:g} s starts before the one at {earlier:g} s ends")
    pairs, fundamental = [], None
    for index, start in enumerate(starts):
        burst, fundamental = pwl_tone(amplitude, frequency, start, periods, points_per_period)
        if index > 0 and burst[0] == (0.0, 0.0):
            burst = burst[1:]
        pairs.extend(burst)
    return pairs, fundamental
