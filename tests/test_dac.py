# ==========================================================================
# test_dac.py    Smallest step of the DAC current
# ==========================================================================

import pytest

from lna_measure.dac import smallest_step


# known answers
def test_smallest_step_of_a_known_ramp():
    # steps 6, 6, 3, 6 uA: the mean is 21/4, so the ratio is 3/5.25
    index, step, ratio = smallest_step([10e-6, 16e-6, 22e-6, 25e-6, 31e-6])
    assert index == 2
    assert step == pytest.approx(3e-6, rel=1e-9)
    assert ratio == pytest.approx(3 / 5.25, rel=1e-9)


@pytest.mark.parametrize("currents, expected", [
    ([0.0, 1.0, 3.0, 5.0, 7.0], 0),
    ([0.0, 2.0, 4.0, 6.0, 7.0], 3),
])
def test_smallest_step_in_both_orders(currents, expected):
    assert smallest_step(currents)[0] == expected


def test_falling_step_is_negative():
    index, step, ratio = smallest_step([0.0, 2.0, 1.5, 4.0])
    assert (index, step) == (1, -0.5)
    assert ratio == pytest.approx(-0.5 / (4.0 / 3), rel=1e-9)


# refused inputs
@pytest.mark.parametrize("currents, message", [
    ([3.0, 2.0, 1.0], "does not rise"),
    ([1.0, 2.0], "at least 3"),
    ([1.0, float("nan"), 3.0], "non-finite"),
    (["a", "b", "c"], "numeric"),
    (None, "missing"),
])
def test_smallest_step_refuses(currents, message):
    with pytest.raises(ValueError, match=message):
        smallest_step(currents)
