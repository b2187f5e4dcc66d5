# ==========================================================================
# test_ngspice.py    libngspice session on plain R, L and C
# ==========================================================================

import math

import numpy as np
import pytest

from lna_measure.ngspice import SimulationError, Simulator, error_lines, library_path
from lna_measure.rf import db, peak, value_at

TANK_L = 10e-9
TANK_C = 1e-12
TANK_F0 = 1 / (2 * math.pi * math.sqrt(TANK_L * TANK_C))

TANK = "\n".join([
    "parallel tank behind 1k",
    "VS   in   0    dc 0 ac 1",
    "RS   in   out  1k",
    "RP   out  0    2k",
    f"L1   out  0    {TANK_L}",
    f"C1   out  0    {TANK_C}",
    ".end",
])

SERIES = "\n".join([
    "series tank between two 50 ohm ports",
    "V1   p1   0    dc 0 ac 1 portnum 1 z0 50",
    "R1   p1   a    10",
    f"L1   a    b    {TANK_L}",
    f"C1   b    p2   {TANK_C}",
    "V2   p2   0    dc 0 ac 0 portnum 2 z0 50",
    ".end",
])


# analyses with known answers
def test_ac_resonance(simulator):
    simulator.load(TANK)
    simulator.command("ac lin 301 1e9 2.5e9")
    assert simulator.plot_name().startswith("ac")
    frequency = simulator.vector("frequency").real
    response = simulator.vector("v(out)")
    assert np.iscomplexobj(response)
    result = peak(frequency, response)
    assert result.frequency == pytest.approx(TANK_F0, rel=2e-3)
    assert result.value_db == pytest.approx(db(2 / 3), abs=0.02)
    assert any("No. of Data Rows : 301" in line for line in simulator.log)


def test_sp_series_resonance(simulator):
    simulator.load(SERIES)
    simulator.command("sp lin 101 1e9 4e9")
    assert simulator.plot_name().startswith("sp")
    frequency = simulator.vector("frequency").real
    s21 = simulator.vector("S_2_1")
    s11 = simulator.vector("S_1_1")
    assert peak(frequency, s21).frequency == pytest.approx(TANK_F0, rel=2e-3)
    assert abs(value_at(frequency, s21, TANK_F0)) == pytest.approx(100 / 110, rel=2e-3)
    assert abs(value_at(frequency, s11, TANK_F0)) == pytest.approx(10 / 110, abs=5e-3)


def test_setup_commands_are_applied(simulator):
    simulator.load(TANK)
    printed = simulator.command("echo $ngbehavior $num_threads")
    assert printed == ["hsa 1"]


def test_sessions_share_one_library(simulator):
    other = Simulator()
    other.load(TANK)
    with pytest.raises(SimulationError, match="no circuit"):
        simulator.command("op")
    simulator.load(TANK)
    simulator.command("op")
    assert simulator.vector("v(out)")[0] == pytest.approx(0.0)


# failures
def test_broken_netlist_raises(simulator):
    with pytest.raises(SimulationError, match="unknown subckt"):
        simulator.load("broken\nR1 a 0 1k\nX1 a b missing_cell\n.end")


def test_malformed_element_raises(simulator):
    with pytest.raises(SimulationError, match="r1 a"):
        simulator.load("short resistor line\nV1 a 0 1\nR1 a\nR2 a 0 1k\n.end")


def test_empty_netlist_refused(simulator):
    with pytest.raises(ValueError, match="title"):
        simulator.load("")
    with pytest.raises(ValueError, match="title"):
        simulator.load("title only\n")


def test_unknown_model_names_the_line(simulator):
    with pytest.raises(SimulationError, match="m1 d g 0 0 nomodel"):
        simulator.load("bad model\nM1 d g 0 0 nomodel w=1u l=1u\nV1 d 0 1\nV2 g 0 1\n.end")


def test_subcircuit_pin_count_raises(simulator):
    netlist = "\n".join(["pins", ".subckt pair a b", "R1 a b 1", ".ends",
                         "X1 n1 pair", "R2 n1 0 1", ".end"])
    with pytest.raises(SimulationError, match="Too few parameters for subcircuit"):
        simulator.load(netlist)


def test_missing_include_raises_and_recovers(simulator, tmp_path):
    absent = tmp_path / "absent.spice"
    with pytest.raises(SimulationError, match="absent.spice"):
        simulator.load(f"missing include\n.include {absent}\nR1 a 0 1\n.end")
    simulator.load(TANK)
    simulator.command("op")
    assert simulator.vector("v(out)")[0] == pytest.approx(0.0)


def test_missing_vector_raises(simulator):
    simulator.load(TANK)
    simulator.command("ac lin 11 1e9 2e9")
    with pytest.raises(SimulationError, match="no such vector 'v\\(nowhere\\)'"):
        simulator.vector("v(nowhere)")
    with pytest.raises(SimulationError, match="not available"):
        simulator.command("print v(nowhere)")


def test_bad_commands_raise(simulator):
    simulator.load(TANK)
    with pytest.raises(SimulationError, match="no such command"):
        simulator.command("frobnicate")
    with pytest.raises(ValueError, match="background"):
        simulator.command("bg_run")
    with pytest.raises(SimulationError, match="not in circuit"):
        simulator.command("noise v(out) vmissing lin 3 1e9 2e9")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1.25e-22",
    "tran simulation(s) aborted",
    "Unable to open file deck.spice",
    "Too many parameters for subcircuit type \"pair\" (instance: xx1)",
    "Error: no such plot named sp7",
    "stimulus error: bad value",
])
def test_error_lines_are_recognised(line):
    log = ["Circuit: deck", "Warning: a cause", line, "No. of Data Rows : 1"]
    found = error_lines(log)
    assert line in found
    assert "Warning: a cause" in found


def test_clean_log_has_no_error_lines():
    log = ["Circuit: deck", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
           "Using SPARSE 1.3 as Direct Linear Solver", "No. of Data Rows : 301",
           "Note: Compatibility modes selected: hs a"]
    assert error_lines(log) == []


# finding the library
def test_library_named_by_environment(tmp_path):
    named = tmp_path / "libngspice.so"
    named.write_bytes(b"")
    found = library_path({"NGSPICE_LIBRARY": str(named)}, find=lambda name: None)
    assert found == str(named)


def test_library_from_system_search():
    asked = []
    found = library_path({}, find=lambda name: asked.append(name) or "libngspice.so.0")
    assert (found, asked) == ("libngspice.so.0", ["ngspice"])


def test_library_missing_fails(tmp_path):
    with pytest.raises(SimulationError, match="library search"):
        library_path({}, find=lambda name: None)
    with pytest.raises(SimulationError, match="not a file"):
        library_path({"NGSPICE_LIBRARY": str(tmp_path / "nokit.so")}, find=lambda name: "x")
