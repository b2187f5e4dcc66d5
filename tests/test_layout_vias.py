# ==========================================================================
# test_layout_vias.py    Via arrays sized from their current
# ==========================================================================

import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("lna_layout", ROOT / "layout" / "lna_layout.py")
lna_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna_layout)


# known answers
@pytest.mark.parametrize("level, current, expected", [
    ("via1", 0.0, 1),
    ("via1", 0.29, 1),
    ("via1", 0.30, 2),
    ("via2", 0.52, 2),
    ("via3", 2.00, 5),
    ("via3", 3.29, 7),
    ("mcon", 0.72, 2),
])
def test_cuts_from_current(level, current, expected):
    assert lna_layout.cuts(level, current) == expected


def test_array_draws_the_count_it_returns():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = lna_layout.Canvas(layout, "probe")
    drawn = canvas.vias("via3", 0, 0, 2.0, columns=3)
    cuts = db.Region(canvas.cell.begin_shapes_rec(canvas.layer("via3")))
    assert drawn == 6
    assert cuts.count() == 6
    assert lna_layout.CUT_LIMIT_MA["via3"] * drawn >= 2.0


def test_least_count_overrides_a_small_current():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = lna_layout.Canvas(layout, "probe")
    assert canvas.vias("via1", 0, 0, 0.52, columns=3, least=9) == 9


# limits
def test_wire_over_its_limit_fails():
    assert lna_layout.wire_width("met4", 5.44, 0.8) == 0.8
    with pytest.raises(SystemExit):
        lna_layout.wire_width("met4", 5.5, 0.8)
    with pytest.raises(SystemExit):
        lna_layout.wire_width("met2", 1.0, 0.32)


def test_unknown_level_fails():
    with pytest.raises(KeyError):
        lna_layout.cuts("via9", 0.1)
