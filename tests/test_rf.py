# ==========================================================================
# test_rf.py    Peak, interpolation, Touchstone and K
# ==========================================================================

import numpy as np
import pytest

from lna_measure.rf import (db, delta_max, mu_min, peak, read_touchstone, rejection_db, rollett_k_min, s22_max,
                             stability, two_port, value_at, worst)


def resonance(frequency, f0, q):
    return 1.0 / (1.0 + 1j * q * (frequency / f0 - f0 / frequency))


# db
def test_db_known_values():
    assert db(10.0) == pytest.approx(20.0)
    assert db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db(-2.0) == pytest.approx(6.0206, abs=1e-4)
    assert db(1j) == pytest.approx(0.0)
    assert np.allclose(db(np.array([1.0, 100.0])), [0.0, 40.0])


def test_db_refuses_nan():
    with pytest.raises(ValueError, match="NaN"):
        db(np.array([1.0, np.nan]))


# peak
@pytest.mark.parametrize("f0", [2.4437e9, 2.4463e9])
@pytest.mark.parametrize("q", [3.0, 10.0])
def test_peak_refines_between_samples(f0, q):
    frequency = np.arange(2.0e9, 3.0e9 + 1, 10e6)
    result = peak(frequency, 4.0 * resonance(frequency, f0, q))
    assert not result.at_edge
    assert result.frequency == pytest.approx(f0, abs=0.2e6)
    assert result.value_db == pytest.approx(db(4.0), abs=0.005)


def test_peak_uneven_grid():
    frequency = np.sort(np.random.default_rng(7).uniform(2.0e9, 3.0e9, 150))
    result = peak(frequency, resonance(frequency, 2.47e9, 3.0))
    assert result.frequency == pytest.approx(2.47e9, abs=0.5e6)


@pytest.mark.parametrize("rising, edge_index", [(True, -1), (False, 0)])
def test_peak_at_edge_is_flagged(rising, edge_index):
    frequency = np.linspace(1e9, 2e9, 11)
    response = np.linspace(0.1, 1.0, 11)
    if not rising:
        response = response[::-1]
    result = peak(frequency, response)
    assert result.at_edge
    assert result.frequency == frequency[edge_index]
    assert result.value_db == pytest.approx(0.0)


@pytest.mark.parametrize("frequency, response, message", [
    ([1e9, 2e9, 3e9], [1.0, np.nan, 1.0], "non-finite"),
    ([1e9, 2e9, 3e9], [1.0, 2.0], "points"),
    ([1e9, 3e9, 2e9], [1.0, 2.0, 1.0], "increasing"),
    ([1e9, 2e9], [1.0, 2.0], "at least 3"),
    ([1e9, 2e9, 3e9], ["a", "b", "c"], "numeric"),
])
def test_peak_refuses_bad_input(frequency, response, message):
    with pytest.raises(ValueError, match=message):
        peak(frequency, response)


# value_at
def test_value_at_interpolates_real_and_complex():
    frequency = [1e9, 2e9, 3e9]
    assert value_at(frequency, [0.0, 10.0, 30.0], 2.5e9) == pytest.approx(20.0)
    result = value_at(frequency, [1 + 1j, 3 - 1j, 0j], 1.25e9)
    assert result == pytest.approx(1.5 + 0.5j)
    assert value_at(frequency, [0.0, 10.0, 30.0], 3e9) == pytest.approx(30.0)


@pytest.mark.parametrize("f0", [0.99e9, 3.01e9, float("nan")])
def test_value_at_refuses_outside_sweep(f0):
    with pytest.raises(ValueError):
        value_at([1e9, 2e9, 3e9], [0.0, 1.0, 2.0], f0)


# Touchstone and K
@pytest.mark.parametrize("name", ["two_port_low_k_last.s2p", "two_port_low_k_first.s2p"])
def test_rollett_k_min_known_two_port(cases, name):
    network = read_touchstone(cases / name)
    assert network.f[1] == pytest.approx(1e9)
    assert rollett_k_min(network) == pytest.approx(1.84875, rel=1e-9)
    assert rollett_k_min(network, fmin=0.01e9, fmax=20e9) == pytest.approx(1.475, rel=1e-9)
    assert rollett_k_min(network, fmin=0.5e9, fmax=2e9) == pytest.approx(
        3.0 if name.endswith("last.s2p") else 1.84875, rel=1e-9)


# Delta and mu, worked by hand from the same points:
#   S12 0.08  D 0.04  mu = 0.75 / (0.38 + 0.16) = 1.38889
#   S12 0.05  D 0.10  mu = 0.75 / (0.35 + 0.10) = 1.66667
@pytest.mark.parametrize("name", ["two_port_low_k_last.s2p", "two_port_low_k_first.s2p"])
def test_delta_and_mu_known_two_port(cases, name):
    network = read_touchstone(cases / name)
    assert delta_max(network) == pytest.approx(0.1, rel=1e-9)
    assert mu_min(network) == pytest.approx(0.75 / 0.54, rel=1e-9)
    narrow_first = name.endswith("first.s2p")
    assert delta_max(network, fmin=0.5e9, fmax=2e9) == pytest.approx(0.04 if narrow_first else 0.1, rel=1e-9)
    assert mu_min(network, fmin=0.5e9, fmax=2e9) == pytest.approx(
        0.75 / 0.54 if narrow_first else 0.75 / 0.45, rel=1e-9)


# K, mu and |S22| to 20 GHz, from the file's own hand working
@pytest.mark.parametrize("fmax, expected", [
    (20e9, (-0.859375, 0.8, 1.05)),
    (12e9, (0.3125, 0.75 / 0.825, 0.9)),
    (5e9, (3.0, 0.75 / 0.45, 0.4)),
])
def test_stability_to_20_ghz(cases, fmax, expected):
    network = read_touchstone(cases / "two_port_output_peak.s2p")
    assert stability(network, 0.1e9, fmax) == pytest.approx(expected, rel=1e-9)
    assert s22_max(network, 0.1e9, fmax) == pytest.approx(expected[2], rel=1e-9)


@pytest.mark.parametrize("s22", [[0.3, -0.95, 0.45j], [0.45j, -0.95, 0.3], [-0.95, 0.3, 0.45j]])
def test_s22_max_is_a_magnitude_in_any_order(s22):
    s = {"s_1_1": np.zeros(3), "s_2_1": np.full(3, 2.0), "s_1_2": np.zeros(3), "s_2_2": s22}
    assert s22_max(two_port([1e9, 2e9, 3e9], s), 1e9, 3e9) == pytest.approx(0.95, rel=1e-12)


def test_s22_max_band_edges(cases):
    network = read_touchstone(cases / "two_port_output_peak.s2p")
    assert s22_max(network, 18e9, 25e9) == pytest.approx(1.05)
    assert s22_max(network, 20e9, 25e9) == pytest.approx(0.6)


@pytest.mark.parametrize("measure", [delta_max, mu_min, rollett_k_min, s22_max])
def test_stability_measures_refuse_empty_band(cases, measure):
    network = read_touchstone(cases / "two_port_low_k_last.s2p")
    with pytest.raises(ValueError, match="no frequency points"):
        measure(network, fmin=6e9, fmax=11e9)


def test_rollett_k_min_refuses_empty_band(cases):
    network = read_touchstone(cases / "two_port_low_k_last.s2p")
    with pytest.raises(ValueError, match="no frequency points"):
        rollett_k_min(network, fmin=6e9, fmax=11e9)


def test_read_touchstone_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="does not exist"):
        read_touchstone(tmp_path / "absent.s2p")


@pytest.mark.parametrize("text", [
    "this is not a Touchstone file\n",
    "# GHz S RI R 50\n1.0 0.5 0.0 2.0\n",
    "# GHz S RI R 50\n1.0 0.5 0.0 2.0 0.0 0.1 0.0 0.4 nan\n",
    "",
])
def test_read_touchstone_garbled(tmp_path, text):
    path = tmp_path / "garbled.s2p"
    path.write_text(text)
    with pytest.raises(ValueError, match="garbled.s2p"):
        read_touchstone(path)


# worst
@pytest.mark.parametrize("values", [[3.0, 1.5, 2.0], [2.0, 1.5, 3.0], [1.5, 3.0], [3.0, 1.5]])
def test_worst_both_orders(values):
    assert worst(values, "min") == 1.5
    assert worst(values, "max") == 3.0


@pytest.mark.parametrize("values, sense, message", [
    ([], "min", "no values"),
    ([1.0, float("nan")], "max", "NaN"),
    ([1.0], "lowest", "sense"),
])
def test_worst_refuses(values, sense, message):
    with pytest.raises(ValueError, match=message):
        worst(values, sense)


# two-port from ngspice's vectors
def amplifier(count=3, s21=2.0, s12=0.2):
    return {"s_1_1": np.zeros(count), "s_2_2": np.zeros(count),
            "s_2_1": np.full(count, s21, dtype=complex), "s_1_2": np.full(count, s12, dtype=complex)}


def test_two_port_known_k():
    # K = (1 + |S12 S21|^2) / (2 |S12 S21|) with matched ports
    network = two_port([1e9, 2e9, 3e9], amplifier())
    assert rollett_k_min(network, 1e9, 3e9) == pytest.approx(1.45, rel=1e-12)
    assert rollett_k_min(two_port([1e9, 2e9, 3e9], amplifier(s12=0.4)), 1e9, 3e9) == pytest.approx(
        (1 + 0.8 ** 2) / 1.6, rel=1e-12)


def test_two_port_places_each_vector():
    s = {"s_1_1": [0.1, 0.1], "s_2_1": [2.0, 2.0], "s_1_2": [0.3j, 0.3j], "s_2_2": [-0.4, -0.4]}
    network = two_port([1e9, 2e9], s)
    assert network.s[0, 0, 0] == pytest.approx(0.1)
    assert network.s[0, 1, 0] == pytest.approx(2.0)
    assert network.s[0, 0, 1] == pytest.approx(0.3j)
    assert network.s[0, 1, 1] == pytest.approx(-0.4)
    assert network.f[1] == pytest.approx(2e9)


@pytest.mark.parametrize("change, message", [
    (lambda s: s.pop("s_1_2"), "s_1_2 is missing"),
    (lambda s: s.__setitem__("s_2_1", np.array([1.0, np.nan, 1.0])), "non-finite"),
    (lambda s: s.__setitem__("s_2_2", np.zeros(2)), "points"),
])
def test_two_port_refuses_bad_vectors(change, message):
    s = amplifier()
    change(s)
    with pytest.raises(ValueError, match=message):
        two_port([1e9, 2e9, 3e9], s)


def test_two_port_refuses_a_list():
    with pytest.raises(ValueError, match="must map"):
        two_port([1e9, 2e9, 3e9], [np.zeros(3)] * 4)


# rejection
@pytest.mark.parametrize("tone, response, expected", [
    (1.0, 0.1, 20.0),
    (1.0, -0.05j, 26.0206),
    (2.0, 0.1, 26.0206),
    (1.0, 3.0 + 4.0j, -13.9794),
    (np.array([1.0]), np.array([0.01 + 0j]), 40.0),
])
def test_rejection_db_known_values(tone, response, expected):
    assert rejection_db(tone, response) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("tone, response, message", [
    (1.0, float("nan"), "non-finite"),
    (1.0, [0.1, 0.2], "one value"),
    (1.0, "loud", "numeric"),
    (1.0, None, "missing"),
    (0.0, 0.1, "tone is zero"),
    (1.0, 0.0, "exactly zero"),
])
def test_rejection_db_refuses(tone, response, message):
    with pytest.raises(ValueError, match=message):
        rejection_db(tone, response)
