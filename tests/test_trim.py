# ==========================================================================
# test_trim.py    Trim code choice, search and seeded trials
# ==========================================================================

import math

import numpy as np
import pytest

from lna_measure.trim import (choose_by_ratio, choose_code, out_of_order, ratio_db, reserve, rule_frequencies,
                              search, trials)

F0 = 2.44e9


def resonance(frequency, peak, q=1.0):
    """S21 of a resonance, symmetric in log frequency about its peak."""
    return 1 / (1 + 1j * q * (frequency / peak - peak / frequency))


def resonance_ratio_db(peak, spread, q=1.0):
    """|S21| at F0 * spread against F0 / spread, in dB, worked by hand."""
    def loss(frequency):
        x = frequency / peak - peak / frequency
        return 10 * math.log10(1 + (q * x) ** 2)
    return loss(F0 / spread) - loss(F0 * spread)


# peaks 30 MHz apart, from 1.905 GHz
PEAKS = {code: 1.905e9 + 30e6 * code for code in range(32)}


def levels(peaks, spread=1.15, tilt_db_per_ghz=0.0):
    below, above = rule_frequencies(F0, spread)
    return {code: [20 * math.log10(abs(resonance(frequency, peak))) + tilt_db_per_ghz * (frequency - F0) / 1e9
                   for frequency in (below, above)]
            for code, peak in peaks.items()}


def ratios_of(readings):
    return {code: ratio_db(10 ** (below / 20), 10 ** (above / 20)) for code, (below, above) in readings.items()}


# ==========================================================================
# ratio
# ==========================================================================

def test_rule_frequencies_either_side():
    below, above = rule_frequencies(2.44e9, 1.15)
    assert below == pytest.approx(2.121739e9, rel=1e-6)
    assert above == pytest.approx(2.806e9, rel=1e-9)


@pytest.mark.parametrize("spread", [1.0, 0.9, -1.15, float("nan"), "1.15"])
def test_rule_frequencies_refuse_spread(spread):
    with pytest.raises(ValueError, match="spread"):
        rule_frequencies(2.44e9, spread)


@pytest.mark.parametrize("peak", [2.30e9, 2.44e9, 2.58e9])
def test_ratio_of_known_resonance(peak):
    below, above = rule_frequencies(F0, 1.2)
    expected = resonance_ratio_db(peak, 1.2)
    assert ratio_db(resonance(below, peak), resonance(above, peak)) == pytest.approx(expected, abs=1e-9)


def test_ratio_rises_with_the_peak_and_is_zero_at_f0():
    below, above = rule_frequencies(F0, 1.15)
    assert ratio_db(resonance(below, F0), resonance(above, F0)) == pytest.approx(0, abs=1e-12)
    assert ratio_db(resonance(below, 2.49e9), resonance(above, 2.49e9)) == pytest.approx(0.1848, abs=1e-4)
    assert ratio_db(resonance(below, 2.39e9), resonance(above, 2.39e9)) == pytest.approx(-0.1886, abs=1e-4)


def test_swapped_readings_change_the_code():
    below, above = rule_frequencies(F0, 1.15)
    right = {code: ratio_db(resonance(below, peak), resonance(above, peak)) for code, peak in PEAKS.items()}
    swapped = {code: ratio_db(resonance(above, peak), resonance(below, peak)) for code, peak in PEAKS.items()}
    assert choose_by_ratio(right, -0.26) == 16
    assert choose_by_ratio(swapped, -0.26) == 20


@pytest.mark.parametrize("below, above, message", [
    (float("nan"), 1.0, "below"), (1.0, complex(1, float("inf")), "above"), (0.0, 1.0, "zero"),
    ("1.0", 1.0, "not a number"), (1.0, None, "not a number"), (True, 1.0, "not a number")])
def test_ratio_refuses_garbled_reading(below, above, message):
    with pytest.raises(ValueError, match=message):
        ratio_db(below, above)


# ==========================================================================
# nearest code
# ==========================================================================

@pytest.mark.parametrize("ratios, expected", [
    ({10: -0.40, 11: -0.20}, 11), ({11: -0.20, 10: -0.40}, 11),
    ({10: -0.30, 11: -0.10}, 10), ({11: -0.10, 10: -0.30}, 10),
])
def test_nearest_ratio_wins(ratios, expected):
    assert choose_by_ratio(ratios, target=-0.26) == expected


@pytest.mark.parametrize("ratios", [{10: -0.36, 11: -0.16}, {11: -0.16, 10: -0.36}])
def test_ratio_tie_takes_lower_code(ratios):
    assert choose_by_ratio(ratios, target=-0.26) == 10


@pytest.mark.parametrize("ratios", [
    {9: -0.28, 10: -0.08, 11: 0.07, 12: 0.32},
    {12: 0.32, 11: 0.07, 10: -0.08, 9: -0.28},
])
def test_line_through_four_codes_outvotes_one_reading(ratios):
    # Code 11 reads nearest 0 dB, but the line through all four crosses it
    # at 10.46, so code 10 is chosen.
    assert choose_by_ratio(ratios, 0.0) == 10
    assert choose_by_ratio({10: -0.08, 11: 0.07}, 0.0) == 11


@pytest.mark.parametrize("ratios, expected", [
    ({3: -0.40, 4: -0.20, 5: 0.10}, 5),
    ({0: -0.05, 1: 0.35, 2: 0.45}, 0),
    ({7: -0.30, 8: -0.05, 9: 0.10, 10: -0.90}, 8),
    ({4: -0.9, 6: 0.2, 7: 0.4}, 6),
])
def test_line_at_the_edges_of_the_reads(ratios, expected):
    assert choose_by_ratio(ratios, 0.0) == expected


def test_tilt_moves_the_code_by_its_ratio():
    # +0.5 dB/GHz adds 0.5 * 0.684 dB to every ratio, three codes here
    plain = ratios_of(levels(PEAKS))
    tilted = ratios_of(levels(PEAKS, tilt_db_per_ghz=0.5))
    below, above = rule_frequencies(F0, 1.15)
    shift = 0.5 * (above - below) / 1e9
    assert all(tilted[code] - plain[code] == pytest.approx(shift, abs=1e-9) for code in PEAKS)
    expected = min(PEAKS, key=lambda code: abs(resonance_ratio_db(PEAKS[code], 1.15) + shift + 0.26))
    assert choose_by_ratio(tilted, -0.26) == expected == choose_by_ratio(plain, -0.26) - 3


@pytest.mark.parametrize("ratios, message", [
    ({}, "no ratio"), ({5: float("nan")}, "code 5"), ({5: -0.2, 6: float("inf")}, "code 6"),
    ({5: "-0.2"}, "not a number"), ({5: None}, "not a number"), ({"5": -0.2}, "integer"), ({-1: -0.2}, "integer"),
])
def test_ratio_choice_refuses_bad_input(ratios, message):
    with pytest.raises(ValueError, match=message):
        choose_by_ratio(ratios, -0.26)


@pytest.mark.parametrize("peaks, expected", [
    ({10: 2.430e9, 11: 2.452e9}, 10), ({11: 2.452e9, 10: 2.430e9}, 10),
    ({10: 2.428e9, 11: 2.450e9}, 11), ({11: 2.450e9, 10: 2.428e9}, 11),
    ({10: 2.43e9, 11: 2.45e9}, 10), ({11: 2.43e9, 10: 2.45e9}, 10),
])
def test_nearest_peak_wins(peaks, expected):
    assert choose_code(peaks) == expected


@pytest.mark.parametrize("peaks, message", [
    ({}, "no peak"), ({5: float("nan")}, "code 5"), ({5: 0.0}, "positive"), ({5: -2.4e9}, "positive"),
    ({5: float("inf")}, "positive"), ({5: "2.4e9"}, "not a number"), ({"5": 2.4e9}, "integer"),
])
def test_peak_choice_refuses_bad_input(peaks, message):
    with pytest.raises(ValueError, match=message):
        choose_code(peaks)


def test_peak_choice_refuses_bad_target():
    with pytest.raises(ValueError, match="target"):
        choose_code({1: 2.4e9}, target=float("nan"))


# ==========================================================================
# search
# ==========================================================================

@pytest.mark.parametrize("seed", range(6))
def test_search_agrees_with_every_code(seed):
    rising = np.cumsum(np.random.default_rng(seed).uniform(0.02, 0.4, 32)) - 3.0
    read = []
    figures = search(lambda code: read.append(code) or float(rising[code]), range(32), -0.26)
    assert choose_by_ratio(figures, -0.26) == choose_by_ratio(dict(enumerate(rising.tolist())), -0.26)
    assert len(read) == len(set(read)) <= 10
    assert out_of_order(figures, -0.26) == []


@pytest.mark.parametrize("offset, expected", [(1.0, 0), (-9.0, 31)])
def test_search_at_the_ends(offset, expected):
    figures = search(lambda code: offset + 0.2 * code, range(32), -0.26)
    assert choose_by_ratio(figures, -0.26) == expected


def test_search_passes_a_flat_top_far_from_target():
    # The ratio stops rising a few codes below the top at some corners.
    law = [-3.0 + 0.2 * code for code in range(26)] + [2.0, 2.01, 2.02, 2.02, 2.01, 2.0]
    figures = search(lambda code: law[code], range(32), -0.26)
    assert choose_by_ratio(figures, -0.26) == 14 and out_of_order(figures, -0.26) == []


@pytest.mark.parametrize("law, pair", [
    ({15: 0.1, 16: -0.5}, (15, 16)),
    ({13: -0.1, 14: -0.2}, (13, 14)),
    ({14: -0.2, 13: -0.1}, (13, 14)),
])
def test_out_of_order_found(law, pair):
    figures = {code: law.get(code, -3.0 + 0.2 * code) for code in (0, 12, 13, 14, 15, 16, 31)}
    assert pair in out_of_order(figures, -0.26)


def test_search_refuses_no_codes():
    with pytest.raises(ValueError, match="no trim codes"):
        search(lambda code: 0.0, [], -0.26)


# ==========================================================================
# seeded trials
# ==========================================================================

def share_of_upper_code(offset_db, noise_db, tilt_db_per_ghz, count=4000):
    # Two codes 1 dB apart about a target of 0 dB, both raised by offset_db:
    # the upper code wins when the noisy midpoint of the two falls below 0.
    readings = {0: [0.0, -0.5 + offset_db], 1: [0.0, 0.5 + offset_db]}
    peaks = {0: F0, 1: F0 + 100e6}
    hits, chosen = trials(readings, rule_frequencies(F0, 1.15), peaks, seed=7, count=count, target=0.0,
                          noise_db=noise_db, tilt_db_per_ghz=tilt_db_per_ghz)
    assert hits == chosen.count(0)
    return chosen.count(1) / count


@pytest.mark.parametrize("noise_db, expected", [(0.05, 0.1587), (0.10, 0.3085)])
def test_noise_lands_on_every_reading(noise_db, expected):
    # The midpoint averages four readings, so its error is noise_db rms:
    # Phi(-1) at 0.05 dB and Phi(-0.5) at 0.1 dB.
    assert share_of_upper_code(0.05, noise_db, 0.0) == pytest.approx(expected, abs=0.02)


def test_tilt_is_drawn_within_its_bound():
    # Uniform within 0.1 dB/GHz over 0.684 GHz, so a quarter of the trials
    # tilt the midpoint by more than -0.0342 dB.
    below, above = rule_frequencies(F0, 1.15)
    offset = 0.05 * (above - below) / 1e9
    assert share_of_upper_code(offset, 0.0, 0.1) == pytest.approx(0.25, abs=0.025)
    assert share_of_upper_code(-offset, 0.0, 0.1) == pytest.approx(0.75, abs=0.025)


def test_trials_count_known_answers():
    readings = levels(PEAKS)
    frequencies = rule_frequencies(F0, 1.15)
    hits, chosen = trials(readings, frequencies, PEAKS, seed=1, target=0.0, noise_db=0.0, tilt_db_per_ghz=0.0)
    assert (hits, set(chosen)) == (100, {18})
    hits, _ = trials(readings, frequencies, PEAKS, seed=1, target=0.0, noise_db=0.0, tilt_db_per_ghz=0.0,
                     window_hz=4e6)
    assert hits == 0


def test_trials_repeat_with_their_seed():
    readings = levels(PEAKS)
    frequencies = rule_frequencies(F0, 1.15)
    first = trials(readings, frequencies, PEAKS, seed=3, target=0.0)
    assert trials(readings, frequencies, PEAKS, seed=3, target=0.0) == first
    assert len(set(first[1])) > 1


def test_trials_refuse_swapped_frequencies():
    below, above = rule_frequencies(F0, 1.15)
    with pytest.raises(ValueError, match="either side"):
        trials(levels(PEAKS), (above, below), PEAKS, seed=1)


@pytest.mark.parametrize("change, message", [
    (lambda readings, peaks: peaks.pop(7), "peaks are given"),
    (lambda readings, peaks: readings.pop(7), "peaks are given"),
    (lambda readings, peaks: readings.__setitem__(7, [1.0]), "code 7"),
    (lambda readings, peaks: readings.__setitem__(7, [1.0, float("nan")]), "code 7"),
    (lambda readings, peaks: peaks.__setitem__(7, -1.0), "code 7"),
    (lambda readings, peaks: (readings.clear(), peaks.clear()), "no readings"),
])
def test_trials_refuse_missing_or_garbled_input(change, message):
    readings, peaks = levels(PEAKS), dict(PEAKS)
    change(readings, peaks)
    with pytest.raises(ValueError, match=message):
        trials(readings, rule_frequencies(F0, 1.15), peaks, seed=1)


# ==========================================================================
# codes to spare on the nearer side
# ==========================================================================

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
