# ==========================================================================
# test_testbench.py    Trim search and testbench assembly
# ==========================================================================

import math

import numpy as np
import pytest

from lna_measure.ngspice import SimulationError
from lna_measure.testbench import (SOLVER, BenchError, Testbench, header_parameters, netlist, part_lines,
                                   trim_sources, uses_klu)
from lna_measure.trim import SPREAD, ratio_db, rule_frequencies

# ngspice netlist whose resonance is known for every code
RESONATOR = """* tuned two-port
.param code=0 vdd=1.8
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
R1 p1 x 1k
L1 x 0 1n
C1 x 0 {{5p/(1+code*{step})}}
R2 x 0 300
R3 x p2 1k
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.end
"""


def resonance(code, step):
    return 1 / (2 * math.pi * math.sqrt(1e-9 * 5e-12 / (1 + code * step)))


# R2 with both 1 kohm arms and their 50 ohm ports
TANK_OHMS_AT_X = 1 / (1 / 300 + 2 / 1050)


def tank_ratio_db(capacitance, spread=SPREAD):
    """Ratio of the rule for a parallel tank of 1 nH at X, worked by hand."""
    peak = 1 / (2 * math.pi * math.sqrt(1e-9 * capacitance))
    q = TANK_OHMS_AT_X * math.sqrt(capacitance / 1e-9)
    below, above = rule_frequencies(2.44e9, spread)
    return ratio_db(1 / (1 + 1j * q * (below / peak - peak / below)), 1 / (1 + 1j * q * (above / peak - peak / above)))


class FakeSimulator:
    """Answers sp with a Lorentzian S21 peak placed by the last code."""

    def __init__(self, peak_of_code):
        self.peak_of_code, self.code, self.commands, self.frequency = peak_of_code, None, [], None

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alterparam code="):
            self.code = int(text.split("=")[1])
        if text.startswith("sp "):
            _, _, points, start, stop = text.split()
            self.frequency = np.linspace(float(start), float(stop), int(points))

    def vector(self, name):
        if name == "frequency":
            return self.frequency.astype(complex)
        centre = self.peak_of_code(self.code)
        return 1 / (1 + 1j * 3 * (self.frequency / centre - centre / self.frequency))


def bench(simulator):
    return Testbench(simulator, vdd=1.7, temp=85, trim_vdd=1.8, trim_temp=27)


def log_nearest(peaks):
    return min(peaks, key=lambda code: abs(math.log(peaks[code] / 2.44e9)))


# known answers
def test_trim_on_real_resonator(simulator):
    step = 0.05
    simulator.load(RESONATOR.format(step=step))
    testbench = bench(simulator)
    code, ratios = testbench.trim(target=0.0)
    assert code == log_nearest({c: resonance(c, step) for c in range(32)})
    for each in ratios:
        assert ratios[each] == pytest.approx(tank_ratio_db(5e-12 / (1 + each * step)), abs=1e-6)
    assert testbench.trim_peak(code, sweep=(1.5e9, 4.5e9, 301)).frequency == pytest.approx(
        resonance(code, step), rel=2e-3)


def test_trim_picks_nearest_code():
    fake = FakeSimulator(lambda code: 1.9e9 + 30e6 * code)
    code, _ = bench(fake).trim(target=0.0)
    assert code == 18


def test_trim_reads_just_the_rule_frequencies():
    fake = FakeSimulator(lambda code: 1.9e9 + 30e6 * code)
    bench(fake).trim()
    sweeps = [text for text in fake.commands if text.startswith("sp ")]
    below, above = rule_frequencies()
    assert sweeps and all(text == f"sp lin 3 {below:.10g} {above:.10g}" for text in sweeps)


def test_trim_peak_after_the_trim_only_switches_the_code():
    fake = AlterSimulator(lambda code: 1.9e9 + 30e6 * code, vdd=1.8)
    testbench = Testbench(fake, 1.7, 85, 1.8, 27, trim_sources(PINS))
    code, _ = testbench.trim(target=0.0)
    resets = fake.commands.count("reset")
    peak = testbench.trim_peak(code)
    assert fake.commands.count("reset") == resets
    assert peak.frequency == pytest.approx(2.44e9, rel=1e-3) and not peak.at_edge


def test_trim_peak_sets_the_trim_point_when_away():
    fake = FakeSimulator(lambda code: 1.9e9 + 30e6 * code)
    testbench = bench(fake)
    testbench.at_corner(3)
    fake.commands.clear()
    testbench.trim_peak(18)
    assert fake.commands[:4] == ["alterparam vdd=1.8", "alterparam code=18", "reset", "option temp=27"]


# order of the commands at a point
def test_temperature_follows_reset():
    fake = FakeSimulator(lambda code: 2.44e9)
    bench(fake).at_corner(5)
    assert fake.commands == ["alterparam vdd=1.7", "alterparam code=5", "reset", "option temp=85"]


def test_trim_runs_at_trim_point():
    fake = FakeSimulator(lambda code: 1.9e9 + 30e6 * code)
    bench(fake).trim()
    assert "alterparam vdd=1.8" in fake.commands and "option temp=27" in fake.commands
    assert "alterparam vdd=1.7" not in fake.commands and "option temp=85" not in fake.commands


# unequal neighbours in both orders, and edges
@pytest.mark.parametrize("low, high, expected", [(2.43e9, 2.47e9, 3), (2.41e9, 2.45e9, 4)])
def test_full_trim_neighbours_both_orders(low, high, expected):
    def law(code):
        return low - 40e6 * (3 - code) if code <= 3 else high + 40e6 * (code - 4)
    assert bench(FakeSimulator(law)).trim(target=0.0, full=True)[0] == expected


@pytest.mark.parametrize("low, high, expected", [(2.43e9, 2.46e9, 3), (2.42e9, 2.45e9, 4), (2.43e9, 2.452e9, 3)])
def test_bisected_trim_neighbours(low, high, expected):
    def law(code):
        if code <= 3:
            return low - 40e6 * (3 - code)
        return high + 40e6 * (code - 4)
    assert bench(FakeSimulator(law)).trim(target=0.0)[0] == expected


@pytest.mark.parametrize("seed", range(6))
def test_bisection_agrees_with_full_search(seed):
    rising = np.cumsum(np.random.default_rng(seed).uniform(5e6, 60e6, 32)) + 1.6e9
    full = FakeSimulator(lambda code: rising[code])
    quick = FakeSimulator(lambda code: rising[code])
    assert bench(quick).trim()[0] == bench(full).trim(full=True)[0]
    assert sum(command.startswith("sp ") for command in quick.commands) <= 10


@pytest.mark.parametrize("first, last, expected", [(2.5e9, 3.5e9, 0), (1.5e9, 2.3e9, 31)])
def test_bisected_trim_at_the_ends(first, last, expected):
    fake = FakeSimulator(lambda code: first + (last - first) * code / 31)
    assert bench(fake).trim(target=0.0)[0] == expected


def test_ratio_out_of_order_stops_the_trim():
    law = {16: 2.30e9, 17: 2.50e9, 15: 2.55e9}
    fake = FakeSimulator(lambda code: law.get(code, 1.6e9 + 40e6 * code))
    with pytest.raises(BenchError, match="does not rise"):
        bench(fake).trim(target=0.0)


def test_edge_peak_is_never_reported():
    fake = FakeSimulator(lambda code: 5e9 + 1e6 * code)
    with pytest.raises(BenchError, match="edge"):
        bench(fake).trim_peak(3)


def test_code_out_of_range():
    with pytest.raises(BenchError, match="outside"):
        bench(FakeSimulator(lambda code: 2.44e9)).at_corner(32)


# S21 at the rule's frequencies
@pytest.mark.parametrize("frequencies", [(2.8e9, 2.1e9), (2.1e9, 2.1e9), (), (1e9, 2e9, 3e9)])
def test_s21_at_refuses_frequencies(frequencies):
    with pytest.raises(BenchError):
        bench(FakeSimulator(lambda code: 2.44e9)).s21_at(frequencies)


class ShiftedSimulator(FakeSimulator):
    """Reads the sweep 1 MHz high."""

    def command(self, text):
        super().command(text)
        if text.startswith("sp "):
            self.frequency = self.frequency + 1e6


def test_s21_at_refuses_other_frequencies():
    fake = ShiftedSimulator(lambda code: 2.44e9)
    with pytest.raises(BenchError, match="asked for"):
        bench(fake).s21_at((2.1e9, 2.8e9))


# code changes by altering the trim sources
PINS = """VT4 T4 0 {vdd*floor(code/16)}
VT3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 T0 0 {vdd*(code-2*floor(code/2))}
"""

# Each bit that is one takes a binary-weighted capacitor off the tank: the
# capacitor sees V(x) times (1 - bit) from a behavioural source, and its
# current is drawn from x again, so it acts as (1 - bit) C at x. (A
# switch would keep its state from the last operating point.) The
# resonance of 1 nH rises from that of 3p + 3.1p at code 0 to that of 3p.
SWITCHED = """* switched tank
.param code=0 vdd=1.8
""" + PINS + """V1 p1 0 dc 0 ac 1 portnum 1 z0 50
R1 p1 x 1k
L1 x 0 1n
CBASE x 0 3p
R2 x 0 300
R3 x p2 1k
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
""" + "".join(f"B{b} y{b} 0 V = v(x)*(1-v(T{b})/1.8)\nVS{b} y{b} z{b} 0\nCB{b} z{b} 0 {0.1 * 2 ** b:g}p\n"
              f"F{b} x 0 VS{b} 1\n" for b in range(5)) + ".end\n"


def switched_resonance(code):
    removed = sum(0.1e-12 * 2 ** b for b in range(5) if (code >> b) & 1)
    return 1 / (2 * math.pi * math.sqrt(1e-9 * (6.1e-12 - removed)))


def test_trim_sources_found():
    found = trim_sources(PINS)
    assert found == {4: ("v", "vt4"), 3: ("v", "vt3"), 2: ("v", "vt2"), 1: ("v", "vt1"), 0: ("v", "vt0")}
    controlled = PINS.replace("VT", "ET").replace(" 0 {vdd*", " 0 VDD 0 {")
    assert {kind for kind, _ in trim_sources(controlled).values()} == {"e"}


@pytest.mark.parametrize("deck", [
    PINS.replace("VT0 T0 0 {vdd*(code-2*floor(code/2))}", "VT0 T0 0 dc {vdd*(code-2*floor(code/2))} pwl(0 0 1u 1.8)"),
    PINS + "C9 x 0 {1p*code}\n",
    "\n".join(PINS.splitlines()[:4]),
    PINS.replace("VT4 T4 0", "ET4 T4 0 VDD 0"),
    PINS.replace("{vdd*floor(code/16)}", "{1.2*floor(code/16)}"),
    "",
])
def test_trim_sources_refused(deck):
    assert trim_sources(deck) == {}


class AlterSimulator(FakeSimulator):
    """Reads the code from the altered trim sources as well."""

    def __init__(self, peak_of_code, vdd):
        super().__init__(peak_of_code)
        self.vdd, self.pins = vdd, {}

    def command(self, text):
        super().command(text)
        if text.startswith("alter vt"):
            words = text.split()
            self.pins[int(words[1][2])] = float(words[-1])
            if len(self.pins) == 5:
                self.code = sum(round(self.pins[b] / self.vdd) << b for b in range(5))


def test_switch_code_alters_each_bit():
    fake = AlterSimulator(lambda code: 2.44e9, vdd=1.8)
    testbench = Testbench(fake, vdd=1.8, temp=27, trim_vdd=1.8, trim_temp=27, code_sources=trim_sources(PINS))
    testbench.at_corner(0)
    fake.commands.clear()
    testbench.switch_code(22)
    assert fake.commands == ["alter vt4 dc = 1.8", "alter vt3 dc = 0", "alter vt2 dc = 1.8",
                             "alter vt1 dc = 1.8", "alter vt0 dc = 0"]
    assert fake.code == 22 and testbench.code == 22


def test_switch_code_needs_a_point_and_a_code():
    testbench = Testbench(FakeSimulator(lambda code: 2.44e9), 1.8, 27, 1.8, 27, trim_sources(PINS))
    with pytest.raises(BenchError, match="point"):
        testbench.switch_code(3)
    testbench.at_corner(0)
    with pytest.raises(BenchError, match="outside"):
        testbench.switch_code(32)


def test_switch_code_without_sources_sets_the_point():
    fake = FakeSimulator(lambda code: 2.44e9)
    testbench = bench(fake)
    testbench.at_corner(0, step0=0.5)
    fake.commands.clear()
    testbench.switch_code(7)
    assert fake.commands == ["alterparam vdd=1.7", "alterparam code=7", "alterparam step0=0.5",
                             "reset", "option temp=85"]


def test_trim_by_alter_matches_trim_by_reset():
    rising = np.cumsum(np.random.default_rng(3).uniform(5e6, 60e6, 32)) + 1.6e9
    quick = AlterSimulator(lambda code: rising[code], vdd=1.8)
    plain = FakeSimulator(lambda code: rising[code])
    altered = Testbench(quick, 1.7, 85, 1.8, 27, trim_sources(PINS)).trim()
    assert altered == bench(plain).trim()
    assert sum(command.startswith("reset") for command in quick.commands) == 1


def test_switched_tank_trims_alike_both_ways(simulator):
    results = []
    for sources in (trim_sources(SWITCHED), {}):
        simulator.load(SWITCHED)
        testbench = Testbench(simulator, 1.8, 27, 1.8, 27, sources)
        code, ratios = testbench.trim(target=0.0)
        results.append((code, ratios, testbench.trim_peak(code, sweep=(1.5e9, 3.5e9, 401)).frequency))
    (code, ratios, peak), (code_reset, ratios_reset, peak_reset) = results
    expected = log_nearest({c: switched_resonance(c) for c in range(32)})
    assert code == code_reset == expected
    assert ratios == pytest.approx(ratios_reset, abs=1e-9)
    assert peak == pytest.approx(peak_reset, rel=1e-9)
    assert peak == pytest.approx(switched_resonance(code), rel=3e-3)


# assembly
@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt\n.temp 27\n.param vdd=1.8\n.param trim_vdd=1.8 substrate_scale=10\n")
    return path


def test_missing_part_fails(tmp_path, header):
    with pytest.raises(BenchError, match="missing"):
        netlist(header, tmp_path / "cells.spice", ["nothing.spice"], root=tmp_path)


def test_missing_include_fails(tmp_path, header):
    (tmp_path / "part.spice").write_text(".include gone.spice\n")
    with pytest.raises(BenchError, match="gone.spice"):
        netlist(header, tmp_path / "cells.spice", ["part.spice"], root=tmp_path)


def test_missing_header_fails(tmp_path):
    (tmp_path / "part.spice").write_text("R1 a 0 1k\n")
    with pytest.raises(BenchError, match="header"):
        netlist(tmp_path / "header.spice", tmp_path / "cells.spice", ["part.spice"], root=tmp_path)


def test_header_parameters_read_every_assignment(header):
    assert header_parameters(header) == {"vdd", "trim_vdd", "substrate_scale"}


def test_run_parameter_replaces_part_default():
    lines = part_lines(".param substrate_scale=1\nR1 a 0 {100*substrate_scale}\n", {"substrate_scale"})
    assert lines == ["* set by the run: .param substrate_scale=1", "R1 a 0 {100*substrate_scale}"]


def test_part_keeps_other_parameters_of_a_statement():
    text = ".param ground_nh=0.2 substrate_scale=1\n+ wire_q={2*15}\nR1 a 0 1\n"
    assert part_lines(text, {"substrate_scale"}) == [".param ground_nh=0.2 wire_q={2*15}", "R1 a 0 1"]
    assert part_lines(text, {"vdd"}) == text.splitlines()


def test_garbled_parameter_line_fails():
    with pytest.raises(BenchError, match="unreadable"):
        part_lines(".param = 3\n", {"vdd"})


def test_run_parameter_reaches_the_circuit(tmp_path, header, simulator):
    # 100 ohm times the header's 10, not the part's 1
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / "part.spice").write_text(
        ".param substrate_scale=1\nV1 a 0 dc 1\nR1 a 0 {100*substrate_scale}\n")
    simulator.load(netlist(header, tmp_path / "cells.spice", ["part.spice"], root=tmp_path, klu=False))
    simulator.command("op")
    assert -1 / simulator.vector("v1#branch")[0] == pytest.approx(1000, rel=1e-6)


def test_netlist_chooses_klu(tmp_path, header):
    (tmp_path / "part.spice").write_text("R1 a 0 1k\n")
    text = netlist(header, tmp_path / "cells.spice", ["part.spice"], root=tmp_path)
    assert SOLVER in text.splitlines() and uses_klu(text)
    plain = netlist(header, tmp_path / "cells.spice", ["part.spice"], root=tmp_path, klu=False)
    assert SOLVER not in plain.splitlines() and not uses_klu(plain)


@pytest.mark.parametrize("text, expected", [
    (".options klu\n", True), (".OPTION seed=1 KLU\n", True), (".options sparse\n", False),
    ("* .options klu\n", False), (".options kluge=1\n", False), (".param klu=1\n", False), ("", False)])
def test_uses_klu_reads_option_lines(text, expected):
    assert uses_klu(text) is expected


def test_environment_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        Testbench.from_environment(FakeSimulator(lambda code: 2.44e9), [])


# noise figure and rail impedance on real circuits
# A 50 ohm shunt on a noiseless 50 ohm port makes NF exactly 3.01 dB at
# 290 K. The probe sees R2 || (R3 + R1 || 50), 17.24 ohm at the tank's
# resonance, and the port would add its own drive.
SHUNT = """* matched shunt
.param code=0 vdd=1.8
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
R1 p1 0 50
R2 p1 p2 1meg
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.end
"""
PROBED = """* probed tank
.param code=0 vdd=1.8
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
R1 p1 0 50
R3 p1 a 100
R2 a 0 20
L2 a 0 1n
C2 a 0 4p
IRAIL 0 a dc 0 ac 0
R4 p1 p2 1meg
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.end
"""
TANK_OHMS = 1 / (1 / 20 + 1 / 125)


def loaded(simulator, deck):
    simulator.load(deck)
    bench = Testbench(simulator, vdd=1.8, temp=16.85, trim_vdd=1.8, trim_temp=27)
    bench.at_corner(0)
    return bench


@pytest.fixture
def probed(simulator):
    return loaded(simulator, PROBED)


def test_noise_figure_of_matched_shunt(simulator):
    assert loaded(simulator, SHUNT).noise_figure("p1", "v1", 2.44e9) == pytest.approx(
        10 * math.log10(2), abs=2e-3)


def klu_deck(deck):
    return deck.replace(".end", SOLVER + "\n.end")


def test_noise_figure_on_klu_deck_turns_to_sparse(simulator):
    simulator.load(klu_deck(SHUNT))
    bench = Testbench(simulator, vdd=1.8, temp=16.85, trim_vdd=1.8, trim_temp=27, klu=True)
    bench.at_corner(0)
    assert bench.noise_figure("p1", "v1", 2.44e9) == pytest.approx(10 * math.log10(2), abs=2e-3)


def test_noise_on_klu_deck_fails_without_the_turn(simulator):
    simulator.load(klu_deck(SHUNT))
    bench = Testbench(simulator, vdd=1.8, temp=16.85, trim_vdd=1.8, trim_temp=27)
    bench.at_corner(0)
    with pytest.raises(SimulationError, match="KLU"):
        bench.noise_figure("p1", "v1", 2.44e9)


def test_klu_trims_alike_and_survives_noise(simulator):
    step = 0.05
    simulator.load(RESONATOR.format(step=step))
    sparse_code, sparse_ratios = bench(simulator).trim(target=0.0)
    simulator.load(klu_deck(RESONATOR.format(step=step)))
    on_klu = Testbench(simulator, vdd=1.7, temp=85, trim_vdd=1.8, trim_temp=27, klu=True)
    on_klu.at_corner(0)
    on_klu.noise_spectrum("p2", "v1", 2e9, 3e9, 3)
    code, ratios = on_klu.trim(target=0.0)
    assert code == sparse_code
    assert ratios == pytest.approx(sparse_ratios, abs=1e-9)


class NoiseRecorder:
    """Records commands, and fails the noise sweep when told to."""

    def __init__(self, fail=False):
        self.commands, self.fail = [], fail

    def command(self, text):
        self.commands.append(text)
        if self.fail and text.startswith("noise"):
            raise SimulationError("noise failed")

    def plot_name(self):
        return "noise2"

    def vector(self, name):
        return np.ones(3, dtype=complex)


@pytest.mark.parametrize("fail", [False, True])
def test_klu_comes_back_after_noise(fail):
    recorder = NoiseRecorder(fail)
    bench = Testbench(recorder, vdd=1.8, temp=27, trim_vdd=1.8, trim_temp=27, klu=True)
    if fail:
        with pytest.raises(SimulationError):
            bench.noise_spectrum("out", "v1", 1e9, 2e9, 3)
    else:
        bench.noise_spectrum("out", "v1", 1e9, 2e9, 3)
    assert recorder.commands[:3] == ["option sparse", "noise v(out) v1 lin 3 1e+09 2e+09", "option klu"]


def test_sparse_deck_keeps_its_solver():
    recorder = NoiseRecorder()
    Testbench(recorder, vdd=1.8, temp=27, trim_vdd=1.8, trim_temp=27).noise_spectrum("out", "v1", 1e9, 2e9, 3)
    assert not any(text.startswith("option") for text in recorder.commands)


def test_noise_figure_curve_of_matched_shunt(simulator):
    frequency, figures = loaded(simulator, SHUNT).noise_figure_curve("p1", "v1", 0.5e9, 5e9, 46)
    assert len(frequency) == 46
    assert frequency[0] == pytest.approx(0.5e9) and frequency[-1] == pytest.approx(5e9)
    assert figures == pytest.approx(np.full(46, 10 * math.log10(2)), abs=2e-3)


def test_noise_figure_curve_of_a_missing_source(simulator):
    with pytest.raises(SimulationError):
        loaded(simulator, SHUNT).noise_figure_curve("p1", "vmissing", 0.5e9, 5e9, 46)


def test_impedance_peak_of_tank(probed):
    frequency, z = probed.impedance("irail", "a", "0", 0.1e9, 10e9, 200)
    assert z.max() == pytest.approx(TANK_OHMS, rel=2e-4)
    assert frequency[z.argmax()] == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-21)), rel=0.01)
    assert z[0] == pytest.approx(2 * math.pi * 0.1e9 * 1e-9, rel=0.01)


def test_impedance_puts_the_sources_back(probed):
    def port_drive():
        probed.simulator.command("ac lin 1 2.5e9 2.5e9")
        return abs(probed.simulator.vector("v(p1)")[0])

    before = port_drive()
    probed.impedance("irail", "a", "0", 1e9, 2e9, 5)
    assert before > 0.3
    assert port_drive() == pytest.approx(before, rel=1e-9)


def test_impedance_of_a_missing_probe(probed):
    with pytest.raises(SimulationError):
        probed.impedance("inothing", "a", "0", 1e9, 2e9, 5)


# Rollett K at every code, from a fake matched amplifier
class FakeAmplifier(FakeSimulator):
    """|S12 S21| set by the code, so K is known for each."""

    def __init__(self, loop_of_code):
        super().__init__(lambda code: 2.44e9)
        self.loop_of_code = loop_of_code

    def command(self, text):
        self.commands.append(text)
        if text.startswith("alterparam code="):
            self.code = int(text.split("=")[1])
        if text.startswith("sp dec"):
            _, _, points, start, stop = text.split()
            decades = math.log10(float(stop) / float(start))
            self.frequency = np.logspace(math.log10(float(start)), math.log10(float(stop)),
                                         int(round(decades * int(points))) + 1)

    def vector(self, name):
        if name == "frequency":
            return self.frequency.astype(complex)
        if name in ("s_1_1", "s_2_2"):
            return np.zeros(len(self.frequency), dtype=complex)
        return np.full(len(self.frequency), math.sqrt(self.loop_of_code(self.code)), dtype=complex)


def loop_k(loop):
    return (1 + loop ** 2) / (2 * loop)


@pytest.mark.parametrize("weak", [4, 27])
def test_rollett_k_by_code(weak):
    fake = FakeAmplifier(lambda code: 0.9 if code == weak else 0.5)
    k = bench(fake).rollett_k_by_code(0.1e9, 10e9, 50)
    assert sorted(k) == list(range(32))
    assert min(k, key=k.get) == weak
    assert k[weak] == pytest.approx(loop_k(0.9))
    assert k[(weak + 1) % 32] == pytest.approx(loop_k(0.5))
    assert "option temp=85" in fake.commands and "option temp=27" not in fake.commands


def test_rollett_k_by_code_refuses_garbled_vector():
    fake = FakeAmplifier(lambda code: float("nan") if code == 9 else 0.5)
    with pytest.raises(ValueError, match="non-finite"):
        bench(fake).rollett_k_by_code(0.1e9, 10e9, 50)


# held-code ringing, worst node
class FakeRinging(FakeSimulator):
    """Kick at 1 ns, then a step of 1 with a late tail of its own size on each node."""

    def __init__(self, tails):
        super().__init__(lambda code: 2.44e9)
        self.tails = tails
        self.time = np.linspace(0, 25e-9, 2501)

    def vector(self, name):
        if name == "time":
            return self.time
        node = name[2:-1]
        v = np.where(self.time > 1e-9, 1.0, 0.0)
        return v + np.where((self.time > 15e-9) & (self.time < 16e-9), self.tails[node], 0.0)


@pytest.mark.parametrize("tails, expected", [({"x": 0.02, "out": 0.05}, 0.05), ({"x": 0.05, "out": 0.02}, 0.05)])
def test_ring_ratio_takes_worst_node(tails, expected):
    fake = FakeRinging(tails)
    assert bench(fake).ring_ratio(("x", "out")) == pytest.approx(expected, rel=1e-6)
    assert "save v(x) v(out)" in fake.commands


# K, mu and |S22| at every code from one sweep a code
class FakeOutput(FakeAmplifier):
    """Matched input, |S12 S21| of 0.5, and |S22| set by the code."""

    def __init__(self, s22_of_code):
        super().__init__(lambda code: 0.5)
        self.s22_of_code = s22_of_code

    def vector(self, name):
        if name == "s_2_2":
            return np.full(len(self.frequency), self.s22_of_code(self.code), dtype=complex)
        return super().vector(name)


@pytest.mark.parametrize("weak, strong", [(3, 29), (29, 3)])
def test_stability_by_code_picks_each_worst(weak, strong):
    fake = FakeOutput(lambda code: 0.9 if code == weak else (0.2 if code == strong else 0.5))
    figures = bench(fake).stability_by_code(0.1e9, 20e9, 20)
    assert sorted(figures) == list(range(32))
    k, mu, s22 = (dict((code, values[index]) for code, values in figures.items()) for index in range(3))
    assert max(s22, key=s22.get) == weak and s22[weak] == pytest.approx(0.9)
    assert min(mu, key=mu.get) == weak and mu[weak] == pytest.approx(1 / (0.9 + 0.5))
    assert min(k, key=k.get) == weak and k[weak] == pytest.approx((1 - 0.81 + 0.5 ** 2) / (2 * 0.5))
    assert mu[strong] == pytest.approx(1 / (0.2 + 0.5))
    assert sum(text.startswith("sp dec 20 1e+08 2e+10") for text in fake.commands) == 32


def test_stability_by_code_refuses_garbled_vector():
    fake = FakeOutput(lambda code: float("nan") if code == 17 else 0.5)
    with pytest.raises(ValueError, match="non-finite"):
        bench(fake).stability_by_code(0.1e9, 20e9, 20)


# supply rejection on a divider with two ripple sources
RIPPLED = """* rippled divider
.param code=0 vdd=1.8
VDD vdd 0 dc 1.8
VRIP b vdd dc 0 ac 0
VRIPO c 0 dc 0 ac 0
R1 b out 900
R2 out 0 100
R3 c out 2610
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
R4 p1 out 950
.end
"""


def divided(top, *others):
    shunt = 1 / sum(1 / value for value in others)
    return shunt / (top + shunt)


@pytest.fixture
def rippled(simulator):
    return loaded(simulator, RIPPLED)


@pytest.mark.parametrize("source, expected", [
    ("vrip", -20 * math.log10(divided(900, 100, 2610, 1000))),
    ("vripo", -20 * math.log10(divided(2610, 100, 900, 1000))),
])
def test_rejection_of_each_source(rippled, source, expected):
    assert rippled.rejection_db(source, "out", 2.44e9) == pytest.approx(expected, abs=1e-6)
    assert 20 < expected < 32


def test_rejection_puts_the_sources_back(rippled):
    rippled.rejection_db("vrip", "out", 2.44e9)
    rippled.simulator.command("ac lin 1 1e9 1e9")
    assert abs(rippled.simulator.vector("v(out)")[0]) == pytest.approx(divided(1000, 100, 900, 2610), rel=1e-9)


def test_rejection_of_a_missing_source(rippled):
    with pytest.raises(SimulationError):
        rippled.rejection_db("vnothing", "out", 2.44e9)
