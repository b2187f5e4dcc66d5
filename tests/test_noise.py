# ==========================================================================
# test_noise.py    Noise figure from input-referred density
# ==========================================================================

import math

import numpy as np
import pytest

from lna_measure.noise import BOLTZMANN, noise_figure_curve_db, noise_figure_db

SOURCE_DENSITY = math.sqrt(4 * BOLTZMANN * 290.0 * 50.0)


# known figures
@pytest.mark.parametrize("excess, expected_db", [
    (0.0, 0.0),
    (1.0, 10 * math.log10(2)),
    (3.0, 10 * math.log10(4)),
])
def test_known_figures(excess, expected_db):
    density = SOURCE_DENSITY * math.sqrt(excess)
    assert noise_figure_db(density) == pytest.approx(expected_db, abs=1e-9)


def test_source_resistance_and_temperature_enter():
    assert noise_figure_db(SOURCE_DENSITY, source_ohms=100.0) == pytest.approx(
        10 * math.log10(1.5), abs=1e-9)
    assert noise_figure_db(SOURCE_DENSITY, t0=580.0) == pytest.approx(
        10 * math.log10(1.5), abs=1e-9)


def test_array_and_interpolation():
    frequency = np.array([2.3e9, 2.4e9, 2.5e9])
    density = SOURCE_DENSITY * np.array([0.5, 1.0, 2.0])
    figures = noise_figure_db(density)
    assert figures.shape == (3,)
    assert figures[1] == pytest.approx(10 * math.log10(2), abs=1e-9)

    picked = noise_figure_db(density, frequency=frequency, f0=2.44e9)
    expected_density = SOURCE_DENSITY * (1.0 + 0.4 * (2.0 - 1.0))
    assert picked == pytest.approx(10 * math.log10(1 + expected_density ** 2 / SOURCE_DENSITY ** 2),
                                   abs=1e-9)


# refused inputs
@pytest.mark.parametrize("kwargs, message", [
    ({"inoise_density": float("nan")}, "non-finite"),
    ({"inoise_density": [1e-9, -1e-9]}, "negative"),
    ({"inoise_density": []}, "points"),
    ({"inoise_density": 1e-9, "source_ohms": 0}, "positive"),
    ({"inoise_density": [1e-9, 1e-9], "frequency": [1e9, 2e9]}, "together"),
    ({"inoise_density": [1e-9, 1e-9], "frequency": [1e9, 2e9], "f0": 2.44e9}, "outside"),
    ({"inoise_density": [1e-9, 1e-9], "frequency": [1e9, 2e9, 3e9], "f0": 2.44e9}, "points"),
])
def test_refuses_bad_input(kwargs, message):
    with pytest.raises(ValueError, match=message):
        noise_figure_db(**kwargs)


# noise figure against frequency
def test_curve_known_figures():
    frequency = np.array([0.5e9, 1.0e9, 1.5e9])
    density = SOURCE_DENSITY * np.sqrt([0.0, 1.0, 3.0])
    swept, figures = noise_figure_curve_db(frequency, density)
    assert swept == pytest.approx(frequency)
    assert figures == pytest.approx([0.0, 10 * math.log10(2), 10 * math.log10(4)], abs=1e-9)


def test_curve_source_resistance_enters():
    _, figures = noise_figure_curve_db([1e9, 2e9], [SOURCE_DENSITY] * 2, source_ohms=100.0)
    assert figures == pytest.approx([10 * math.log10(1.5)] * 2, abs=1e-9)


@pytest.mark.parametrize("frequency, density, message", [
    (None, [1e-9, 1e-9], "both needed"),
    ([1e9, 2e9], None, "both needed"),
    ([1e9, 2e9], [1e-9, float("nan")], "non-finite"),
    ([1e9, 2e9], [1e-9, -1e-9], "negative"),
    ([1e9, 2e9, 3e9], [1e-9, 1e-9], "points"),
    ([2e9, 1e9], [1e-9, 1e-9], "increasing"),
    ([0.0, 1e9], [1e-9, 1e-9], "positive"),
    ([1e9], [1e-9], "points"),
    ([1e9, 2e9], ["a", "b"], "numeric"),
])
def test_curve_refuses_bad_input(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        noise_figure_curve_db(frequency, density)


# ngspice noise analysis
def test_ngspice_resistor_doubles_noise(simulator):
    simulator.load("\n".join([
        "noise of one 50 ohm resistor at 290 K",
        "VS  in   0    dc 0 ac 1",
        "RS  in   a    50  noisy=0",
        "RN  a    out  50",
        "RL  out  0    1e9 noisy=0",
        ".temp 16.85",
        ".end",
    ]))
    simulator.command("noise v(out) vs lin 11 2e9 3e9")
    frequency = simulator.vector("noise1.frequency").real
    density = simulator.vector("noise1.inoise_spectrum")
    figure = noise_figure_db(density, frequency=frequency, f0=2.44e9)
    assert figure == pytest.approx(10 * math.log10(2), abs=0.01)
