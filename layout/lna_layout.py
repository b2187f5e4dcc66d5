#!/usr/bin/env python3
# ==========================================================================
# lna_layout.py    Draws lna_dac and lna_ai with klayout.db
# ==========================================================================
"""Draw the trim DAC and the active inductor into build/layout/CELL.gds.

Transistors, MIM capacitors and poly resistors come from Magic's own device
generator, run headless. This script places them and draws the wiring,
taps, wells and port labels.
"""

import argparse
import os
import subprocess
from pathlib import Path

import klayout.db as db

# ==========================================================================
# Device sizes (um)
# ==========================================================================
# DAC unit cell
UNIT_SOURCE    = dict(w=0.72, l=0.5)     # XMCS and XMCC, one series stack
UNIT_SWITCH    = dict(w=0.42, l=0.15)    # XMSO, XMSD, XMIN1, XMIN2
UNIT_DRIVER_P  = dict(w=0.84, l=0.15)    # XMIP1, XMIP2

# DAC bias
DIODE_VBPL     = dict(w=4, l=0.2, nf=2)  # XMPD, per finger
CASCODE_NB     = dict(w=0.6, l=0.5, nf=2)  # XMNB, per finger
CASCODE_PB     = dict(w=2, l=1, nf=1)    # XMPB and XMPC
CASCODE_DIODE  = dict(w=0.42, l=1.6, nf=1)  # XMNC
BYPASS_MIM     = dict(w=30, l=30)        # XCBP

# DAC array, dummies included
BASE_UNITS     = 24
UNITS_PER_STEP = 2
BITS           = 5
ARRAY_ROWS     = 13
ARRAY_COLUMNS  = 10

ROOT = Path(__file__).resolve().parent.parent

# ==========================================================================
# Layers
# ==========================================================================
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABEL_PURPOSE = 5
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """A cell of the layout with drawing shortcuts in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layer(name)).insert(db.DBox(x0, y0, x1, y1))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, name, x0, x1, y, width):
        self.box(name, x0, y - width / 2, x1, y + width / 2)

    def vline(self, name, x, y0, y1, width):
        self.box(name, x - width / 2, y0, x + width / 2, y1)

    def label(self, name, text, x, y):
        index = self.layout.layer(LAYERS[name][0], LABEL_PURPOSE)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def place(self, child, x=0, y=0, mirror_y=False):
        child_cell = child.cell if isinstance(child, Canvas) else child
        trans = db.DTrans(db.DTrans.M0 if mirror_y else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child_cell.cell_index(), trans))

    # contacts and vias
    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.square("li", x, y, 0.33)
        self.square("met1", x, y, 0.29)

    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.square("met1", x, y, 0.32)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.square("met2", x, y, 0.32)
        self.square("met3", x, y, 0.4)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.square("met3", x, y, 0.4)
        self.square("met4", x, y, 0.4)


# ==========================================================================
# Magic devices
# ==========================================================================
class Device:
    """A generated device cell and the terminals found in its shapes."""

    def __init__(self, layout, cell):
        self.cell = cell
        region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        boxes = lambda shapes: [polygon.bbox().to_dtype(layout.dbu) for polygon in shapes.each()]
        self.diff = region("diff").bbox().to_dtype(layout.dbu)
        self.gates = sorted(boxes((region("poly") & region("diff")).merged()), key=lambda box: box.left)
        met1 = boxes(region("met1").merged())
        inside = lambda box: box.top <= self.diff.top + 1e-6 and box.bottom >= self.diff.bottom - 1e-6
        self.columns = sorted((box for box in met1 if inside(box)), key=lambda box: box.left)
        self.pads = {}
        for box in met1:
            if box.bottom >= self.diff.top or box.top <= self.diff.bottom:
                gate = min(range(len(self.gates)), key=lambda index: abs(self.gates[index].center().x - box.center().x))
                self.pads[gate] = box
        self.bbox = cell.dbbox()


def generate_devices(layout, specs, folder):
    """Run Magic's generator once for every spec and read the cells in."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (kind, params) in specs.items():
        arguments = " ".join(f"{key} {value}" for key, value in params.items())
        lines += [f"load {name} -force", "box 0 0 0 0",
                  f"magic::gencell sky130::{kind} D0 {arguments}", f"gds write {name}.gds"]
    lines.append("quit -noprompt")
    (folder / "gen.tcl").write_text("\n".join(lines) + "\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(folder / "gen.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "gen.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)

    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    devices = {}
    for name in specs:
        layout.read(str(folder / f"{name}.gds"), options)
        devices[name] = Device(layout, layout.cell(name))
    return devices


def mos(kind, size, **extra):
    params = {"w": size["w"], "l": size["l"], "nf": size.get("nf", 1)}
    return (f"sky130_fd_pr__{kind}_01v8", params | extra)


# ==========================================================================
# DAC unit cell
# ==========================================================================
class UnitCell:
    """lna_dac_cell with programmable met2 pin strips.

    The cell is drawn for rows that are mirrored in turn, so VSS sits on the
    bottom edge and VDD on the top edge, each rail shared with the next row.
    """

    WIDTH = 7.6
    HEIGHT = 5.6
    RAIL = 0.8
    STRIP = 0.32
    STRIP_GAP = 0.07
    TRACKS = ["VBN", "VCAS", "VBPL", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
    TRACK_WIDTH = 0.4
    TRACK_PITCH = 0.7

    def __init__(self, layout, devices):
        self.canvas = canvas = Canvas(layout, "lna_dac_cell")
        width, height = self.WIDTH, self.HEIGHT
        stack, switch, driver = devices["unit_source"], devices["unit_switch"], devices["unit_driver"]

        # rails and taps
        canvas.hline("met1", 0, width, 0, self.RAIL)
        canvas.hline("met1", 0, width, height, self.RAIL)
        for y, implant in ((0, "psdm"), (height, "nsdm")):
            canvas.hline("tap", 0.2, width - 0.2, y, 0.41)
            canvas.hline(implant, 0, width, y, 0.65)
            canvas.hline("li", 0.2, width - 0.2, y, 0.17)
            x = 0.45
            while x <= width - 0.45:
                canvas.square("licon", x, y, 0.17)
                canvas.square("mcon", x, y, 0.17)
                x += 0.5
        canvas.box("nwell", 0, 3.1, width, height + 0.4)

        # NMOS row, diffusion bottoms at y = 1.0
        base_y = 1.0 - (switch.diff.bottom)
        inverter_x = [0.9, 2.0]
        switch_x = [3.1, 4.2]
        stack_x = 5.3
        for x in inverter_x + switch_x:
            canvas.place(switch.cell, x, base_y)
        canvas.place(stack.cell, stack_x, 1.0 - stack.diff.bottom)

        # PMOS drivers over the inverters, gates aligned
        driver_y = 3.25
        shift = switch.gates[0].center().x - driver.gates[0].center().x
        for x in inverter_x:
            canvas.place(driver.cell, x + shift, driver_y)

        # one implant over each row, so the device implants merge
        canvas.box("nsdm", inverter_x[0] - 0.125, 1.0 - 0.125, stack_x + stack.diff.right + 0.125, 1.0 + stack.diff.height() + 0.125)
        canvas.box("psdm", inverter_x[0] + shift + driver.diff.left - 0.125, driver_y + driver.diff.bottom - 0.125,
                   inverter_x[1] + shift + driver.diff.right + 0.125, driver_y + driver.diff.top + 0.125)

        def column(device, origin, index, y=0.0):
            box = device.columns[index]
            return origin[0] + box.center().x, origin[1] + box, box

        n_col = lambda x, index: (x + switch.columns[index].center().x)
        n_bottom, n_top = 1.0, 1.0 + switch.diff.height()
        p_bottom = driver_y + driver.diff.bottom
        p_top = driver_y + driver.diff.top
        col_width = switch.columns[0].width()
        pad = switch.pads[0]
        n_pad_y = base_y + pad.center().y
        p_pad = driver.pads[0]
        p_pad_y = driver_y + p_pad.center().y
        gate_x = lambda x: x + switch.gates[0].center().x

        # VSS sources down to the rail
        for x in inverter_x:
            canvas.vline("met1", n_col(x, 0), 0, n_bottom, col_width)
        stack_cols = [stack_x + box.center().x for box in stack.columns]
        canvas.vline("met1", stack_cols[2], 0, n_bottom, col_width)

        # VDD sources up to the rail
        for x in inverter_x:
            canvas.vline("met1", n_col(x, 0), p_top - 0.01, height, col_width)

        # inverter gates joined in li, NMOS pad to PMOS pad
        li_pad = 0.33
        for x in inverter_x:
            canvas.vline("li", gate_x(x), n_pad_y - 0.085, p_pad_y + 0.085, li_pad)
            canvas.box("met1", gate_x(x) - 0.19, p_pad_y - 0.115, gate_x(x) + 0.19, p_pad_y + 0.115)
        for x in (inverter_x[1], switch_x[1]):
            canvas.box("met1", gate_x(x) - 0.145, n_pad_y - 0.115, gate_x(x) + 0.145, n_pad_y + 0.205)

        # NC: stack drain and both switch sources, under the row
        nc_y = 0.675
        canvas.hline("met1", n_col(switch_x[0], 0) - col_width / 2, stack_cols[0] + col_width / 2, nc_y, 0.23)
        for x in (n_col(switch_x[0], 0), n_col(switch_x[1], 0), stack_cols[0]):
            canvas.vline("met1", x, nc_y, n_bottom + 0.01, col_width)

        # DOFF and DON: inverter drains, NMOS to PMOS on met2
        doff_y, don_y = 2.46, 2.98
        drain_y_n = (n_bottom + n_top) / 2
        drain_y_p = (p_bottom + p_top) / 2
        for x, line_y in zip(inverter_x, (doff_y, don_y)):
            drain = n_col(x, 1)
            canvas.via1(drain, drain_y_n)
            canvas.via1(drain, drain_y_p)
            canvas.via1(drain, line_y)
            canvas.vline("met2", drain, drain_y_n, drain_y_p, 0.32)

        # DOFF line: second inverter gate and the dump switch gate
        xmsd_gate = gate_x(switch_x[0])
        canvas.hline("met1", n_col(inverter_x[0], 1) - 0.16, xmsd_gate + 0.145, doff_y, 0.32)
        canvas.mcon(gate_x(inverter_x[1]), doff_y)
        canvas.vline("met1", xmsd_gate, n_pad_y, doff_y, 0.29)

        # DON line: output switch gate through li
        xmso_gate = gate_x(switch_x[1])
        canvas.hline("met1", n_col(inverter_x[1], 1) - 0.16, xmso_gate + 0.145, don_y, 0.32)
        canvas.vline("li", xmso_gate, n_pad_y - 0.085, don_y + 0.085, li_pad)
        canvas.mcon(xmso_gate, don_y)

        # dump switch drain to VDD on met2
        vdd_x = n_col(switch_x[0], 1)
        canvas.via1(vdd_x, drain_y_n)
        canvas.via1(vdd_x, height - 0.2)
        canvas.vline("met2", vdd_x, drain_y_n, height, 0.32)

        # pin strips, met2 from edge gap to edge gap
        self.strips = {
            "D": 0.45,
            "OUT": n_col(switch_x[1], 1),
            "VCAS": stack_x + stack.gates[0].center().x,
            "VBN": stack_x + stack.gates[1].center().x,
        }
        for x in self.strips.values():
            canvas.vline("met2", x, self.STRIP_GAP, height - self.STRIP_GAP, self.STRIP)

        # strips to their devices
        canvas.via1(self.strips["OUT"], drain_y_n)
        stack_pad_y = 1.0 - stack.diff.bottom + stack.pads[0].center().y
        for name in ("VCAS", "VBN"):
            canvas.via1(self.strips[name], stack_pad_y + 0.1)
        d_y = n_pad_y + 0.05
        canvas.hline("met1", self.strips["D"], gate_x(inverter_x[0]), d_y, 0.32)
        canvas.via1(self.strips["D"], d_y)

    def tracks(self):
        """Track centres from the VSS edge, in the order of TRACKS."""
        first = self.STRIP_GAP + 0.08 + self.TRACK_WIDTH / 2
        return {name: first + index * self.TRACK_PITCH for index, name in enumerate(self.TRACKS)}


# ==========================================================================
# Main
# ==========================================================================
def dac_devices():
    return {
        "unit_source": mos("nfet", UNIT_SOURCE | {"nf": 2}, guard=0, botc=0),
        "unit_switch": mos("nfet", UNIT_SWITCH, guard=0, botc=0),
        "unit_driver": mos("pfet", UNIT_DRIVER_P, guard=0, topc=0),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--cells", nargs="*", default=["lna_dac", "lna_ai"])
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)

    layout = db.Layout()
    layout.dbu = 0.001
    devices = generate_devices(layout, dac_devices(), args.output / "devices")
    unit = UnitCell(layout, devices)
    unit.canvas.label("met1", "VSS", 0.2, 0)
    unit.canvas.label("met1", "VDD", 0.2, unit.HEIGHT)
    for name, x in unit.strips.items():
        unit.canvas.label("met2", name, x, unit.HEIGHT / 2)
    options = db.SaveLayoutOptions()
    options.add_cell(unit.canvas.cell.cell_index())
    layout.write(str(args.output / "lna_dac_cell.gds"), options)


if __name__ == "__main__":
    main()
