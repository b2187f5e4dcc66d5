# ==========================================================================
# trim.py    Trim code nearest the target peak
# ==========================================================================

import math
import numbers

TARGET_HZ = 2.44e9


def choose_code(peaks, target=TARGET_HZ):
    """Code whose peak frequency is nearest target, the lower on a tie."""
    if not peaks:
        raise ValueError("no peak frequencies were given, so no code can be chosen")
    if not (isinstance(target, numbers.Real) and math.isfinite(target) and target > 0):
        raise ValueError(f"target must be a positive frequency, got {target!r}")

    for code in peaks:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral) or code < 0:
            raise ValueError(f"trim code {code!r} is not a non-negative integer")

    best_code = None
    best_distance = None
    for code in sorted(peaks):
        frequency = peaks[code]
        if isinstance(frequency, bool) or not isinstance(frequency, numbers.Real):
            raise ValueError(f"peak of code {code} is not a number: {frequency!r}")
        if math.isnan(frequency) or math.isinf(frequency) or frequency <= 0:
            raise ValueError(f"peak of code {code} is not a positive frequency: {frequency!r}")

        distance = abs(frequency - target)
        if best_distance is None or distance < best_distance:
            best_code, best_distance = code, distance
    return best_code


def reserve(code, codes=range(32)):
    """Codes left beyond code on its nearer side, the smaller of below and above."""
    codes = sorted(codes)
    if code not in codes:
        raise ValueError(f"trim code {code!r} is not one of {codes[0]} to {codes[-1]}")
    index = codes.index(code)
    return min(index, len(codes) - 1 - index)
