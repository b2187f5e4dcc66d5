# ==========================================================================
# test_model.py    Fits and deck of the behavioural model
# ==========================================================================

import math

import numpy as np
import pytest

from conftest import ROOT
from lna_measure import model, rf
from lna_measure.ngspice import SimulationError, Simulator, osdi_files

OSDI = ROOT / "build" / "model" / "lna_model.osdi"
FREQUENCY = np.linspace(2.0e9, 3.0e9, 41)
KNOWN = dict(r=260.0, l=6.25e-9, rl=52.0, c=0.673e-12)


def known_admittance(frequency=FREQUENCY, **changes):
    values = {**KNOWN, **changes}
    return model.tank_admittance(frequency, values["r"], values["l"], values["rl"], values["c"])


# tank
def test_tank_known_answer():
    tank = model.fit_tank(FREQUENCY, known_admittance())
    for name, value in KNOWN.items():
        assert getattr(tank, name) == pytest.approx(value, rel=1e-4)
    assert tank.error < 1e-6


def test_tank_tells_apart_values_a_factor_two_off():
    tank = model.fit_tank(FREQUENCY, known_admittance(r=2 * KNOWN["r"], c=KNOWN["c"] / 2))
    assert tank.r == pytest.approx(2 * KNOWN["r"], rel=1e-3)
    assert tank.c == pytest.approx(KNOWN["c"] / 2, rel=1e-3)
    assert tank.l == pytest.approx(KNOWN["l"], rel=1e-3)


def test_tank_with_the_sign_of_its_susceptance_swapped_fails():
    with pytest.raises(model.FitError):
        model.fit_tank(FREQUENCY, np.conj(known_admittance()))


def test_tank_of_a_plain_resistor_fails():
    with pytest.raises(model.FitError):
        model.fit_tank(FREQUENCY, np.full(FREQUENCY.shape, 1 / 50 + 0j))


def test_tank_over_tolerance_fails():
    noisy = known_admittance() * (1 + 0.2 * np.cos(np.arange(FREQUENCY.size)))
    with pytest.raises(model.FitError, match="rms"):
        model.fit_tank(FREQUENCY, noisy)


@pytest.mark.parametrize("frequency, admittance", [
    (FREQUENCY, np.where(np.arange(41) == 7, np.nan, known_admittance())),
    (FREQUENCY[:5], known_admittance(FREQUENCY[:5])),
    (FREQUENCY, known_admittance()[:-1]),
    (FREQUENCY[::-1], known_admittance()),
    ([], []),
])
def test_tank_garbled_input_fails(frequency, admittance):
    with pytest.raises(ValueError):
        model.fit_tank(frequency, admittance)


# gm and its low-pass
def test_lowpass_known_answer():
    transfer = model.lowpass_magnitude(FREQUENCY, 0.077, 5.2e9, 0.62) * np.exp(-1j * FREQUENCY / 1e9)
    fit = model.fit_lowpass(FREQUENCY, transfer)
    assert fit.gain == pytest.approx(0.077, rel=1e-6)
    assert fit.fn == pytest.approx(5.2e9, rel=1e-6)
    assert fit.qn == pytest.approx(0.62, rel=1e-6)


def test_lowpass_of_a_rising_transfer_fails():
    rising = 0.05 * (FREQUENCY / 1e9) ** 2
    with pytest.raises(model.FitError):
        model.fit_lowpass(FREQUENCY, rising)


@pytest.mark.parametrize("transfer", [
    np.zeros(41),
    np.full(41, np.inf),
    np.ones(40),
])
def test_lowpass_garbled_input_fails(transfer):
    with pytest.raises(ValueError):
        model.fit_lowpass(FREQUENCY, transfer)


def test_transconductance_refers_to_the_port_voltage():
    assert model.transconductance(0.04) == pytest.approx(0.08)
    assert model.transconductance(0.04, rin=100) == pytest.approx(0.06)
    with pytest.raises(ValueError):
        model.transconductance(-0.04)


# compiled model in ngspice
def model_peak(values, temp=27):
    simulator = Simulator(osdi=[str(OSDI)])
    simulator.load(model.deck(values, temp))
    simulator.command("sp lin 201 1.5e9 3.5e9")
    return rf.peak(np.real(simulator.vector("frequency")), simulator.vector("s_2_1"))


def card(**changes):
    tank = model.Tank(KNOWN["r"], KNOWN["l"], 1e-9, KNOWN["c"], 0.0)
    lowpass = model.Lowpass(0.04, 1e12, 0.7071, 0.0)
    values = model.parameters(tank, lowpass, 0.5, 1.8, 27)
    values.update(changes)
    return values


def test_compiled_model_peak_known_answer():
    # S21 = 2 gm_source r av at resonance, with a lossless inductor and no roll-off
    found = model_peak(card())
    assert found.value_db == pytest.approx(rf.db(2 * 0.04 * KNOWN["r"] * 0.5), abs=0.01)
    assert found.frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(KNOWN["l"] * KNOWN["c"])), rel=2e-3)


def test_compiled_model_drift_with_temperature_and_supply():
    hot = model_peak(card(r_tc1=-2e-3), temp=77)
    low = model_peak(card(r_vc1=1.0, vdd=1.7))
    nominal = model_peak(card())
    assert hot.value_db - nominal.value_db == pytest.approx(rf.db(0.9), abs=0.01)
    assert low.value_db - nominal.value_db == pytest.approx(rf.db(0.9), abs=0.01)


def test_missing_compiled_model_fails(tmp_path):
    simulator = Simulator(osdi=[str(tmp_path / "nokit.osdi")])
    with pytest.raises(SimulationError):
        simulator.load(model.deck(card(), 27))


def test_osdi_files_from_signoff_init(tmp_path):
    compiled = tmp_path / "lna_model.osdi"
    compiled.write_bytes(b"")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{compiled}'\n")
    assert osdi_files({"SPICE_USERINIT_DIR": str(tmp_path)}) == [str(compiled)]
    assert osdi_files({}) == []
    compiled.unlink()
    with pytest.raises(SimulationError, match="missing"):
        osdi_files({"SPICE_USERINIT_DIR": str(tmp_path)})


# compression of the gm stage
LEVELS = np.array([1e-3, 2e-3, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1])


def tanh_currents(isat, gm=0.077, amplitudes=LEVELS):
    return gm * amplitudes * model.tanh_describing(gm * amplitudes / isat)


def test_describing_function_known_values():
    # fundamental of tanh(x sin t): x - x^3/4 for small x, 4/pi at large x
    assert model.tanh_describing(0.1)[0] == pytest.approx(1 - 0.1 ** 2 / 4, rel=1e-3)
    assert model.tanh_describing(50)[0] * 50 == pytest.approx(4 / math.pi, rel=1e-2)


@pytest.mark.parametrize("isat", [1.5e-3, 3e-3])
def test_saturation_known_answer(isat):
    assert model.fit_saturation(LEVELS, tanh_currents(isat)) == pytest.approx(isat, rel=0.01)


def test_saturation_of_an_expanding_stage_fails():
    with pytest.raises(model.FitError):
        model.fit_saturation(LEVELS, 0.077 * LEVELS * (1 + LEVELS))


@pytest.mark.parametrize("amplitudes, currents", [
    (LEVELS, np.where(LEVELS == 0.04, np.nan, tanh_currents(1.5e-3))),
    (LEVELS[::-1], tanh_currents(1.5e-3)),
    (LEVELS, tanh_currents(1.5e-3)[:-1]),
    (LEVELS, np.zeros(LEVELS.size)),
])
def test_saturation_garbled_input_fails(amplitudes, currents):
    with pytest.raises(ValueError):
        model.fit_saturation(amplitudes, currents)


# drift
def drifted(name, base, vdd, temp):
    laws = {"gm": (1e-3, -2e-6, 0.5), "r": (-2e-3, 4e-6, -0.3)}
    tc1, tc2, vc1 = laws.get(name, (0.0, 0.0, 0.0))
    dt, dv = temp - 27, vdd - 1.8
    return base * (1 + tc1 * dt + tc2 * dt * dt) * (1 + vc1 * dv)


def test_drift_known_answer():
    base = {name: 1.0 + index for index, name in enumerate(model.DRIFTING)}
    points = [(1.8, 27), (1.7, 27), (1.9, 27), (1.8, -20), (1.8, 85)]
    cards = {(v, t): {name: drifted(name, value, v, t) for name, value in base.items()} for v, t in points}
    found = model.fit_drift(cards, 1.8, 27)
    assert found["gm_tc1"] == pytest.approx(1e-3, rel=1e-6)
    assert found["gm_tc2"] == pytest.approx(-2e-6, rel=1e-6)
    assert found["gm_vc1"] == pytest.approx(0.5, rel=1e-6)
    assert found["r_tc1"] == pytest.approx(-2e-3, rel=1e-6)
    assert found["r_vc1"] == pytest.approx(-0.3, rel=1e-6)
    assert found["c_tc1"] == pytest.approx(0.0, abs=1e-12)


def test_drift_with_a_point_missing_fails():
    card = {name: 1.0 for name in model.DRIFTING}
    with pytest.raises(model.FitError):
        model.fit_drift({(1.8, 27): card, (1.7, 27): card, (1.9, 27): card, (1.8, 85): card}, 1.8, 27)
    with pytest.raises(model.FitError):
        model.fit_drift({(1.7, 27): card}, 1.8, 27)
