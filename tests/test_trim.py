# ==========================================================================
# test_trim.py    Trim code choice
# ==========================================================================

import math

import pytest

from lna_measure.trim import choose_code, reserve


# nearest code
@pytest.mark.parametrize("peaks, expected", [
    ({10: 2.430e9, 11: 2.452e9}, 10),
    ({11: 2.452e9, 10: 2.430e9}, 10),
    ({10: 2.428e9, 11: 2.450e9}, 11),
    ({11: 2.450e9, 10: 2.428e9}, 11),
    ({3: 2.60e9, 4: 2.30e9}, 4),
    ({4: 2.30e9, 3: 2.60e9}, 4),
])
def test_nearest_peak_wins(peaks, expected):
    assert choose_code(peaks) == expected


def test_square_root_law_sweep():
    peaks = {code: 1.9e9 * math.sqrt((24 + code) / 24) for code in range(32)}
    assert choose_code(peaks) == 16
    assert choose_code(peaks, target=2.0e9) == 3


# ties go to the lower code
@pytest.mark.parametrize("peaks", [
    {10: 2.43e9, 11: 2.45e9},
    {11: 2.45e9, 10: 2.43e9},
    {10: 2.45e9, 11: 2.43e9},
    {11: 2.43e9, 10: 2.45e9},
])
def test_tie_takes_lower_code(peaks):
    assert choose_code(peaks) == 10


# refused inputs
@pytest.mark.parametrize("peaks, message", [
    ({}, "no peak"),
    ({5: float("nan")}, "code 5"),
    ({5: 2.4e9, 6: float("nan")}, "code 6"),
    ({5: 0.0}, "positive"),
    ({5: -2.4e9}, "positive"),
    ({5: float("inf")}, "positive"),
    ({5: "2.4e9"}, "not a number"),
    ({5: None}, "not a number"),
    ({"5": 2.4e9}, "integer"),
    ({-1: 2.4e9}, "integer"),
])
def test_refuses_bad_peaks(peaks, message):
    with pytest.raises(ValueError, match=message):
        choose_code(peaks)


def test_refuses_bad_target():
    with pytest.raises(ValueError, match="target"):
        choose_code({1: 2.4e9}, target=float("nan"))


# codes to spare on the nearer side
@pytest.mark.parametrize("code, expected", [(0, 0), (31, 0), (3, 3), (28, 3), (11, 11), (20, 11), (16, 15)])
def test_reserve_nearer_side(code, expected):
    assert reserve(code) == expected


def test_reserve_of_a_narrower_range():
    assert reserve(5, range(8)) == 2
    assert reserve(2, range(8)) == 2


@pytest.mark.parametrize("code", [32, -1, 2.5, None])
def test_reserve_refuses_outside_code(code):
    with pytest.raises(ValueError, match="is not one of"):
        reserve(code)
