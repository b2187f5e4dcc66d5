# ==========================================================================
# test_layout_implants.py    Implant enclosure of diffusion and tap
# ==========================================================================

import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("lna_layout", ROOT / "layout" / "lna_layout.py")
lna_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lna_layout)


def canvas_with(*boxes):
    """A probe cell holding (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = lna_layout.Canvas(layout, "probe")
    for name, *corners in boxes:
        canvas.box(name, *corners)
    return canvas


def faults(canvas):
    return lna_layout.implant_faults(canvas.layout, canvas.cell)


# known answers: a tap strip 0.41 um high as in the DAC's rails
@pytest.mark.parametrize("implant", ["nsdm", "psdm"])
def test_enclosure_of_the_rule_passes(implant):
    canvas = canvas_with(("tap", 0.2, -0.205, 9.9, 0.205), (implant, 0, -0.33, 10.1, 0.33))
    assert faults(canvas) == {"nsd.5a": [], "psd.5a": [], "no implant": []}


def test_short_enclosure_fails_on_both_long_edges():
    canvas = canvas_with(("tap", 0.2, -0.205, 9.9, 0.205), ("nsdm", 0, -0.325, 10.1, 0.325))
    found = faults(canvas)
    assert found["nsd.5a"] == [(5.05, -0.205), (5.05, 0.205)]
    assert found["psd.5a"] == []


@pytest.mark.parametrize("margin, count", [(0.12, 1), (0.06, 1), (0.0, 1), (0.125, 0), (0.25, 0)])
def test_one_short_side(margin, count):
    canvas = canvas_with(("diff", 1, 1, 2, 2), ("psdm", 1 - margin, 0.8, 2.2, 2.2))
    found = faults(canvas)
    assert len(found["psd.5a"]) == count
    assert found["nsd.5a"] == []
    if count:
        assert found["psd.5a"] == [(1.0, 1.5)]


def test_rules_are_told_apart():
    # a short nsdm on the left device and a short psdm on the right one
    canvas = canvas_with(("diff", 0, 0, 1, 1), ("nsdm", -0.125, -0.125, 1.1, 1.125),
                         ("diff", 3, 0, 4, 1), ("psdm", 2.9, -0.125, 4.125, 1.125))
    found = faults(canvas)
    assert found["nsd.5a"] == [(1.0, 0.5)]
    assert found["psd.5a"] == [(3.0, 0.5)]


def test_butting_edge_is_exempt():
    # N+ diffusion butting a P+ tap, each implant ending at the junction
    canvas = canvas_with(("diff", 0, 0, 1, 1), ("tap", 1, 0, 1.5, 1),
                         ("nsdm", -0.125, -0.125, 1, 1.125), ("psdm", 1, -0.125, 1.625, 1.125))
    assert faults(canvas) == {"nsd.5a": [], "psd.5a": [], "no implant": []}


def test_butting_device_with_a_short_side_still_fails():
    canvas = canvas_with(("diff", 0, 0, 1, 1), ("tap", 1, 0, 1.5, 1),
                         ("nsdm", -0.125, -0.125, 1, 1.05), ("psdm", 1, -0.125, 1.625, 1.125))
    assert faults(canvas)["nsd.5a"] == [(0.5, 1.0)]
    assert faults(canvas)["psd.5a"] == []


def test_diffusion_without_implant_fails():
    canvas = canvas_with(("diff", 0, 0, 1, 1))
    assert faults(canvas)["no implant"] == [(0.5, 0.5)]


def test_missing_cell_fails():
    layout = db.Layout()
    with pytest.raises(AttributeError):
        lna_layout.implant_faults(layout, layout.cell("absent"))


# the writer refuses a cell with a fault and writes one without
def test_writer_refuses_a_short_implant(tmp_path):
    canvas = canvas_with(("tap", 0.2, -0.205, 9.9, 0.205), ("psdm", 0, -0.325, 10.1, 0.325))
    with pytest.raises(SystemExit, match="2 faults of psd.5a"):
        lna_layout.write(canvas.layout, canvas, tmp_path / "probe.gds")
    assert not (tmp_path / "probe.gds").exists()


def test_writer_writes_a_clean_cell(tmp_path):
    canvas = canvas_with(("tap", 0.2, -0.205, 9.9, 0.205), ("psdm", 0, -0.33, 10.1, 0.33))
    lna_layout.write(canvas.layout, canvas, tmp_path / "probe.gds")
    assert (tmp_path / "probe.gds").stat().st_size > 0
