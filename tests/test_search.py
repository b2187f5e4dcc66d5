# ==========================================================================
# test_search.py    Largest passing value of a grid
# ==========================================================================

import math

import pytest

from lna_measure.search import largest_passing

GRID = [round(0.2 + 0.1 * i, 2) for i in range(19)]   # 0.2 to 2.0 nH


def k_of(ground_nh, knee=1.25):
    """K falling through 1 at the knee."""
    return 1.0 + 0.8 * (knee - ground_nh)


@pytest.mark.parametrize("knee, expected", [
    (1.25, 1.2), (0.45, 0.4), (1.95, 1.9), (0.25, 0.2),
])
def test_threshold_found(knee, expected):
    largest, tried = largest_passing(GRID, lambda g: k_of(g, knee) > 1)
    assert largest == expected
    assert tried[expected] is True
    above = GRID[GRID.index(expected) + 1]
    assert tried[above] is False


def test_cost_is_logarithmic():
    _, tried = largest_passing(GRID, lambda g: k_of(g) > 1)
    assert len(tried) <= math.ceil(math.log2(len(GRID))) + 2


def test_every_value_passes():
    largest, tried = largest_passing(GRID, lambda g: True)
    assert largest == 2.0
    assert list(tried) == [0.2, 2.0]


def test_first_value_fails():
    largest, tried = largest_passing(GRID, lambda g: False)
    assert largest is None
    assert list(tried) == [0.2]


def test_single_value():
    assert largest_passing([0.2], lambda g: True)[0] == 0.2
    assert largest_passing([0.2], lambda g: False)[0] is None


@pytest.mark.parametrize("grid", [[], [0.2, 0.2, 0.3], [0.3, 0.2], [0.2, "0.3"], [True, 2]])
def test_bad_grid_fails(grid):
    with pytest.raises(ValueError):
        largest_passing(grid, lambda g: True)


def test_check_must_answer_true_or_false():
    with pytest.raises(ValueError):
        largest_passing(GRID, lambda g: 1.3)
