# ==========================================================================
# trim.py    Trim code choice from the S21 ratio or the peak
# ==========================================================================

import math
import numbers

import numpy as np

TARGET_HZ = 2.44e9

# The flat top of S21 (loaded Q 0.5 to 1.2) leaves the peak a poor figure
# for a tester, so the code is chosen from the ratio of |S21| at 2.44 GHz
# times and over SPREAD. At the code that puts the peak on 2.44 GHz the
# ratio reads -0.05 dB (ff_hot, fixture) to -0.11 dB (ss_cold, package),
# and it moves 0.19 to 0.28 dB for 50 MHz of peak (schematic with the
# extracted lna_ai and lna_dac). A wider spread raises
# that slope but spreads the corners faster, since their own gain tilt
# differs. RATIO_TARGET_DB sits at the top of what still holds ss_cold in
# the package at code 28, three codes from the end.
SPREAD = 1.1
RATIO_TARGET_DB = -0.11

# tester's errors that the trim must bear
NOISE_DB = 0.05
TILT_DB_PER_GHZ = 0.1
WINDOW_HZ = 40e6
TRIALS = 100


# ==========================================================================
# Figures
# ==========================================================================

def rule_frequencies(centre=TARGET_HZ, spread=SPREAD):
    """The two frequencies of the ratio, centre / spread and centre * spread."""
    centre = _positive(centre, "centre")
    spread = _positive(spread, "spread")
    if spread <= 1:
        raise ValueError(f"spread must exceed 1, got {spread!r}")
    return centre / spread, centre * spread


def ratio_db(below, above):
    """|S21| above the centre against |S21| below it, in dB."""
    levels = []
    for name, value in (("below", below), ("above", above)):
        if isinstance(value, bool) or not isinstance(value, numbers.Number):
            raise ValueError(f"S21 {name} the centre is not a number: {value!r}")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ValueError(f"S21 {name} the centre is not finite: {value!r}")
        if value == 0:
            raise ValueError(f"S21 {name} the centre is zero")
        levels.append(20.0 * math.log10(abs(value)))
    return levels[1] - levels[0]


# ==========================================================================
# Choice
# ==========================================================================

def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _nearest(values, target, what):
    """Code whose value is nearest target, the lower on a tie."""
    if not values:
        raise ValueError(f"no {what} values were given, so no code can be chosen")
    if isinstance(target, bool) or not isinstance(target, numbers.Real) or not math.isfinite(target):
        raise ValueError(f"target must be a finite number, got {target!r}")

    for code in values:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code < 0:
            raise ValueError(f"trim code {code!r} is not a non-negative integer")

    best_code = None
    best_distance = None
    for code in sorted(values):
        value = values[code]
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{what} of code {code} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"{what} of code {code} is not finite: {value!r}")

        distance = abs(value - target)
        if best_distance is None or distance < best_distance:
            best_code, best_distance = code, distance
    return best_code


def choose_code(peaks, target=TARGET_HZ):
    """Code whose peak frequency is nearest target, the lower on a tie."""
    _positive(target, "target")
    for code, frequency in peaks.items():
        if isinstance(frequency, numbers.Real) and not isinstance(frequency, bool) and not 0 < frequency < math.inf:
            raise ValueError(f"peak of code {code} is not a positive frequency: {frequency!r}")
    return _nearest(peaks, target, "peak")


def choose_by_ratio(ratios, target=RATIO_TARGET_DB):
    """Code whose ratio meets target, from the codes read around it.

    Of the two neighbouring codes whose ratios bracket target, the one
    nearer the crossing of a straight line fitted through them and the
    code read next to each, the lower on a tie. The fit averages a
    tester's error over four readings. Without a bracketing pair, the
    code whose ratio is nearest target.
    """
    nearest = _nearest(ratios, target, "ratio")
    pairs = [code for code in sorted(ratios) if code + 1 in ratios and ratios[code] <= target < ratios[code + 1]]
    if not pairs:
        return nearest

    low = pairs[0]
    window = [code for code in range(low - 1, low + 3) if code in ratios]
    codes = np.array(window, dtype=float)
    values = np.array([ratios[code] for code in window])
    slope = np.sum((codes - codes.mean()) * (values - values.mean())) / np.sum((codes - codes.mean()) ** 2)
    fitted = {code: values.mean() + slope * (code - codes.mean()) for code in (low, low + 1)}
    if not slope > 0:
        fitted = {code: ratios[code] for code in (low, low + 1)}
    return low if abs(fitted[low] - target) <= abs(fitted[low + 1] - target) else low + 1


def search(measure, codes, target):
    """Figures of the codes that a bisection for target reads, by code.

    The figure is taken to rise with the code near target. Both ends are
    read, the pair of codes that brackets target is found by halving, and
    one more code on each side of the pair is read. Each code is read once.
    """
    codes = sorted(codes)
    if not codes:
        raise ValueError("no trim codes to search")
    figures = {}

    def read(index):
        code = codes[index]
        if code not in figures:
            figures[code] = measure(code)
        return figures[code]

    low, high = 0, len(codes) - 1
    if read(low) < target < read(high):
        while high - low > 1:
            middle = (low + high) // 2
            if read(middle) <= target:
                low = middle
            else:
                high = middle
    for index in (low - 1, low, low + 1, high - 1, high, high + 1):
        if 0 <= index < len(codes):
            read(index)
    return figures


def out_of_order(figures, target):
    """Pairs of read codes that break the rise that search leans on.

    Every code read at or below target must come before every code read
    above it, and the two codes either side of the crossing must rise.
    """
    codes = sorted(figures)
    above = [figures[code] > target for code in codes]
    broken = [(codes[index], codes[index + 1]) for index in range(len(codes) - 1)
              if above[index] and not above[index + 1]]
    if broken:
        return broken

    crossing = above.index(True) if True in above else len(codes)
    window = codes[max(crossing - 2, 0):crossing + 2]
    return [(lower, upper) for lower, upper in zip(window, window[1:]) if not figures[upper] > figures[lower]]


def reserve(code, codes=range(32)):
    """Codes left beyond code on its nearer side, the smaller of below and above."""
    codes = sorted(codes)
    if code not in codes:
        raise ValueError(f"trim code {code!r} is not one of {codes[0]} to {codes[-1]}")
    index = codes.index(code)
    return min(index, len(codes) - 1 - index)


# ==========================================================================
# Seeded trials
# ==========================================================================

def trials(readings, frequencies, peaks, seed, count=TRIALS, target=RATIO_TARGET_DB,
           noise_db=NOISE_DB, tilt_db_per_ghz=TILT_DB_PER_GHZ, window_hz=WINDOW_HZ,
           centre=TARGET_HZ):
    """Codes that the rule chooses in count trials with tester noise and tilt.

    readings maps each code to its |S21| in dB at the two frequencies of
    the rule, and peaks each code to its true S21 peak. Every trial draws a
    tilt uniformly within plus or minus tilt_db_per_ghz and a Gaussian
    error of noise_db rms on every reading, and then runs the production
    search on those readings. Returns (hits, chosen): the trials whose
    chosen code's peak lies within window_hz of centre, and the code of
    each trial.
    """
    codes = sorted(readings)
    if not codes:
        raise ValueError("no readings were given")
    if sorted(peaks) != codes:
        raise ValueError(f"peaks are given for codes {sorted(peaks)}, readings for {codes}")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise ValueError(f"count must be a positive whole number, got {count!r}")
    for value, name in ((noise_db, "noise_db"), (tilt_db_per_ghz, "tilt_db_per_ghz")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be a non-negative number, got {value!r}")
    _positive(window_hz, "window_hz")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (2,) or not np.all(np.isfinite(frequencies)) or not frequencies[0] < centre < frequencies[1]:
        raise ValueError(f"the rule's frequencies must lie either side of {centre:g} Hz, got {frequencies}")

    levels = np.empty((len(codes), 2))
    for row, code in enumerate(codes):
        level = np.asarray(readings[code], dtype=float)
        if level.shape != (2,) or not np.all(np.isfinite(level)):
            raise ValueError(f"readings of code {code} must be two finite levels in dB, got {readings[code]!r}")
        levels[row] = level
        _positive(peaks[code], f"peak of code {code}")

    # Every trial draws all its errors ahead of the search, so that a trial's
    # draws do not depend on the codes that its search reads.
    generator = np.random.default_rng(seed)
    offset_ghz = (frequencies - centre) / 1e9
    row_of = {code: row for row, code in enumerate(codes)}
    hits, chosen = 0, []
    for _ in range(count):
        tilt = generator.uniform(-tilt_db_per_ghz, tilt_db_per_ghz)
        noisy = levels + tilt * offset_ghz + generator.normal(0.0, noise_db, levels.shape)
        figures = search(lambda code: float(noisy[row_of[code], 1] - noisy[row_of[code], 0]), codes, target)
        code = choose_by_ratio(figures, target)
        chosen.append(code)
        if abs(peaks[code] - centre) <= window_hz:
            hits += 1
    return hits, chosen
