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
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

# ==========================================================================
# Device sizes (um)
# ==========================================================================
# DAC unit cell
UNIT_SOURCE    = dict(w=1.5, l=2.37)     # XMCS, sized for matching
UNIT_CASCODE   = dict(w=0.72, l=0.5)     # XMCC
UNIT_SWITCH    = dict(w=0.42, l=0.15)    # XMSO, XMSD, XMIN1, XMIN2
UNIT_DRIVER_P  = dict(w=0.84, l=0.15)    # XMIP1, XMIP2

# DAC bias, two-finger devices drawn as two single fingers
DIODE_VBPL     = dict(w=4, l=0.2)        # XMPD, each finger
CASCODE_NB     = dict(w=0.6, l=0.5)      # XMNB, each finger
CASCODE_PB     = dict(w=2, l=1)          # XMPB and XMPC
CASCODE_DIODE  = dict(w=0.42, l=2.3)     # XMNC
BYPASS_MIM     = dict(w=30, l=30)        # XCBP

# Active inductor
LOSS_P         = dict(w=4, l=0.2)        # XMLA, XMLB and XMPM, per finger
LOSS_FINGERS   = 20                      # XMLA and XMLB each
MIRROR_FINGERS = 2                       # XMPM
PAIR_N         = dict(w=6, l=0.5)        # XMXA, XMXB, XMSA, XMSB, per finger
PAIR_FINGERS   = 6                       # each of the four
TAIL_N         = dict(w=5.3, l=0.5)      # XMNT
COUPLING_MIM   = dict(w=30, l=30)        # XCXA, XCXB, XCSA, XCSB
PORT_MIM       = dict(w=3, l=3)      # XCPA, XCPB
LOSS_RES       = dict(w=2.85, l=2.1)     # XRLA, XRLB
BIAS_RES       = dict(w=0.35, l=22)      # XRXA, XRXB, XRSA, XRSB

# DAC array, edge ring of dummies included
ARRAY_ROWS     = 13
ARRAY_COLUMNS  = 10

# ==========================================================================
# Current density
# ==========================================================================
# Average limits at a junction temperature of 90 C, DCCURRENTDENSITY of the
# kit's technology LEF (sky130_fd_sc_hd__nom.tlef). The LEF gives none for
# licon and li.
CUT_LIMIT_MA   = {"mcon": 0.36, "via1": 0.29, "via2": 0.48, "via3": 0.48}     # per cut
WIRE_LIMIT_MA  = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "met4": 6.8}         # per um of width

# Branch currents at ff_hot (1.9 V, 85 C) and code 31, the schematic's operating
# point by layout/branch_currents.sp (make layout-currents)
LOSS_P_MA      = 1.84    # XMLA, XMLB each
LOSS_RES_MA    = 0.55    # XRLA, XRLB each
MIRROR_MA      = 0.38    # XMPM into XMNT
SIDE_MA        = 2.40    # XMXA and XMSA in series, and the B side
PMOS_ROW_MA    = 2 * LOSS_P_MA + MIRROR_MA
DAC_MA         = 0.43    # XMPD, 86 units
UNIT_MA        = 0.005   # one DAC unit, into XMPD or dumped to VDD
BIAS_MA        = 0.012   # XMNB, XMPB, XMPC and XMNC each

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import gen_lna_dac as dac_netlist  # noqa: E402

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


def cuts(level, current):
    """Cuts of one via level that carry a current in mA within the kit's limit."""
    return max(1, math.ceil(current / CUT_LIMIT_MA[level] - 1e-9))


def wire_width(level, current, width):
    """The width asked for, checked against the kit's limit for the current."""
    if current > WIRE_LIMIT_MA[level] * width + 1e-9:
        raise SystemExit(f"{width} um of {level} carries {current} mA, over {WIRE_LIMIT_MA[level]} mA/um")
    return width


# cut size, pitch, lower metal and enclosure, upper metal and enclosure
VIA_SHAPES = {
    "mcon": (0.17, 0.40, "li", 0.08, "met1", 0.06),
    "via1": (0.15, 0.35, "met1", 0.085, "met2", 0.085),
    "via2": (0.20, 0.45, "met2", 0.085, "met3", 0.1),
    "via3": (0.20, 0.45, "met3", 0.1, "met4", 0.1),
}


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
        x, y = snap(x), snap(y)
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hline(self, name, x0, x1, y, width):
        y = snap(y)
        self.box(name, x0, y - width / 2, x1, y + width / 2)

    def vline(self, name, x, y0, y1, width):
        x = snap(x)
        self.box(name, x - width / 2, y0, x + width / 2, y1)

    def label(self, name, text, x, y):
        index = self.layout.layer(LAYERS[name][0], LABEL_PURPOSE)
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def place(self, child, x=0, y=0, mirror_y=False):
        child_cell = child.cell if isinstance(child, Canvas) else child
        trans = db.DTrans(db.DTrans.M0 if mirror_y else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(child_cell.cell_index(), trans))

    # contacts and vias
    def vias(self, level, x, y, current=0.0, columns=1, least=1):
        """An array of cuts centred on (x, y), sized for a current in mA.

        Rows are added until the count is reached, so the array may hold a
        few more cuts than the current needs. Returns the count drawn.
        """
        size, pitch, low, low_enclosure, high, high_enclosure = VIA_SHAPES[level]
        rows = math.ceil(max(cuts(level, current), least) / columns)
        width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
        for row in range(rows):
            for column in range(columns):
                self.square(level, x + (column - (columns - 1) / 2) * pitch, y + (row - (rows - 1) / 2) * pitch, size)
        for name, enclosure in ((low, low_enclosure), (high, high_enclosure)):
            self.box(name, x - width / 2 - enclosure, y - height / 2 - enclosure,
                     x + width / 2 + enclosure, y + height / 2 + enclosure)
        return rows * columns

    def mcon(self, x, y, current=0.0, columns=1):
        return self.vias("mcon", x, y, current, columns)

    def via1(self, x, y, current=0.0, columns=1):
        return self.vias("via1", x, y, current, columns)

    def via2(self, x, y, current=0.0, columns=1):
        return self.vias("via2", x, y, current, columns)

    def via3(self, x, y, current=0.0, columns=1):
        return self.vias("via3", x, y, current, columns)

    def stack(self, x, y, low, high, current=0.0, columns=1, least=1):
        steps = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
        levels = list(steps) + ["met4"]
        for level in levels[levels.index(low):levels.index(high)]:
            self.vias(steps[level], x, y, current, columns, least)
        for level in levels[levels.index(low) + 1:levels.index(high) + 1]:
            if level in ("met3", "met4"):
                self.square(level, x, y, 0.5)

    def tap_ring(self, x0, y0, x1, y1, implant):
        """A tap band 0.34 wide centred on the rectangle's edges, in li."""
        half = 0.17
        sides = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
                 (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)]
        for left, bottom, right, top in sides:
            self.box("tap", left, bottom, right, top)
            self.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
            self.box("li", left + 0.085, bottom + 0.085, right - 0.085, top - 0.085)
        for start, end, fixed, horizontal in ((x0, x1, y0, True), (x0, x1, y1, True),
                                              (y0, y1, x0, False), (y0, y1, x1, False)):
            count = int((end - start - 0.6) / 0.5)
            for index in range(count + 1):
                along = start + 0.3 + index * 0.5 + (end - start - 0.6 - count * 0.5) / 2
                self.square("licon", *((along, fixed) if horizontal else (fixed, along)), 0.17)


# ==========================================================================
# Magic devices
# ==========================================================================
class Device:
    """A generated device cell and the terminals found in its shapes."""

    def __init__(self, layout, cell):
        self.cell = cell
        self.bbox = cell.dbbox()
        region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        boxes = lambda shapes: [polygon.bbox().to_dtype(layout.dbu) for polygon in shapes.each()]
        tap = region("tap")
        self.ring = None if tap.is_empty() else tap.bbox().to_dtype(layout.dbu)
        met1 = boxes(region("met1").merged())
        self.met1 = sorted(met1, key=lambda box: (box.bottom, box.left))
        self.met4 = sorted(boxes(region("met4").merged()), key=lambda box: -box.area())
        if region("diff").is_empty():
            return
        self.diff = region("diff").bbox().to_dtype(layout.dbu)
        self.gates = sorted(boxes((region("poly") & region("diff")).merged()), key=lambda box: box.left)
        inside = lambda box: box.top <= self.diff.top + 1e-6 and box.bottom >= self.diff.bottom - 1e-6
        self.columns = sorted((box for box in met1 if inside(box)), key=lambda box: box.left)
        self.pads = {}
        for box in met1:
            if box.bottom >= self.diff.top or box.top <= self.diff.bottom:
                gate = min(range(len(self.gates)), key=lambda index: abs(self.gates[index].center().x - box.center().x))
                self.pads[gate] = box


class Placed:
    """A device placed in a canvas, with its terminals in the canvas's um.

    The orientation is one of db.DTrans's codes (R0, R90, M90 ...), and the
    device is moved so that its bounding box lands where asked.
    """

    def __init__(self, canvas, device, x=0.0, y=0.0, orientation=db.DTrans.R0, left=None, bottom=None,
                 right=None, top=None):
        turned = device.bbox.transformed(db.DTrans(orientation, db.DVector()))
        x = x if left is None else left - turned.left
        x = x if right is None else right - turned.right
        y = y if bottom is None else bottom - turned.bottom
        y = y if top is None else top - turned.top
        self.trans = db.DTrans(orientation, db.DVector(snap(x), snap(y)))
        canvas.cell.insert(db.DCellInstArray(device.cell.cell_index(), self.trans))
        self.device = device

    def __getattr__(self, name):
        value = getattr(self.device, name)
        if isinstance(value, db.DBox):
            return value.transformed(self.trans)
        if isinstance(value, list):
            return [box.transformed(self.trans) for box in value]
        if isinstance(value, dict):
            return {key: box.transformed(self.trans) for key, box in value.items()}
        return value

    def column(self, index):
        return self.columns[index]

    def pad(self, index=0):
        return self.pads[index]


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
    """lna_dac_cell with its inputs and output on met2 pin strips.

    The cell is drawn for rows that are mirrored in turn, so VSS sits on the
    bottom edge and VDD on the top edge, each rail shared with the next row.
    A strip reaches its net through a via that the array draws, to a met3
    track or to a rail, so one cell serves base and bit units.

    The NMOS row holds, left to right, the two inverter NMOS, the two
    switches, the cascode XMCC and the current source XMCS. XMCC and XMCS
    differ in width, so they are two devices, joined by NS in metal 1.
    """

    WIDTH = 10.1
    HEIGHT = 5.6
    RAIL = 0.8
    STRIP = 0.32
    STRIP_GAP = 0.07
    TRACKS = ["VBN", "VCAS", "VBPL", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
    TRACK_WIDTH = 0.4
    TRACK_PITCH = 0.7
    CASCODE_X = 5.3

    def __init__(self, layout, devices):
        self.canvas = canvas = Canvas(layout, "lna_dac_cell")
        width, height = self.WIDTH, self.HEIGHT
        source, cascode = devices["unit_source"], devices["unit_cascode"]
        switch, driver = devices["unit_switch"], devices["unit_driver"]

        # Every cut in the cell carries at most one unit's current (UNIT_MA), so one is enough.

        # rails and taps
        self.frame(canvas)

        # NMOS row, diffusion bottoms at y = 1.0
        base_y = 1.0 - (switch.diff.bottom)
        inverter_x = [0.9, 2.0]
        switch_x = [3.1, 4.2]
        cascode_x = self.CASCODE_X
        source_x = self.source_x(cascode)
        for x in inverter_x + switch_x:
            canvas.place(switch.cell, x, base_y)
        canvas.place(cascode.cell, cascode_x, 1.0 - cascode.diff.bottom)
        canvas.place(source.cell, source_x, 1.0 - source.diff.bottom)
        if source_x + source.diff.right + 0.43 > width + 1e-6:
            raise SystemExit(f"UnitCell.WIDTH must be {source_x + source.diff.right + 0.43:.2f} um or more")

        # PMOS drivers over the inverters, gates aligned
        driver_y = 3.25
        shift = switch.gates[0].center().x - driver.gates[0].center().x
        for x in inverter_x:
            canvas.place(driver.cell, x + shift, driver_y)

        # one implant over each row, so the device implants merge
        canvas.box("nsdm", inverter_x[0] - 0.125, 1.0 - 0.125, source_x + source.diff.right + 0.125,
                   1.0 + max(source.diff.height(), cascode.diff.height(), switch.diff.height()) + 0.125)
        canvas.box("psdm", inverter_x[0] + shift + driver.diff.left - 0.125, driver_y + driver.diff.bottom - 0.125,
                   inverter_x[1] + shift + driver.diff.right + 0.125, driver_y + driver.diff.top + 0.125)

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
        cascode_cols = [cascode_x + box.center().x for box in cascode.columns]
        source_cols = [source_x + box.center().x for box in source.columns]
        canvas.vline("met1", source_cols[1], 0, n_bottom, col_width)

        # NS: cascode source to current source drain, across the gap
        ns_bottom, ns_top = n_bottom + 0.1, 1.0 + cascode.diff.height() - 0.1
        canvas.box("met1", cascode_cols[1], ns_bottom, source_cols[0], ns_top)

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

        # NC: cascode drain and both switch sources, under the row
        nc_y = 0.675
        canvas.hline("met1", n_col(switch_x[0], 0) - col_width / 2, cascode_cols[0] + col_width / 2, nc_y, 0.23)
        for x in (n_col(switch_x[0], 0), n_col(switch_x[1], 0), cascode_cols[0]):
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
            "VCAS": cascode_x + cascode.gates[0].center().x,
            "VBN": source_x + source.gates[0].center().x,
        }
        for x in self.strips.values():
            canvas.vline("met2", x, self.STRIP_GAP, height - self.STRIP_GAP, self.STRIP)

        # strips to their devices
        canvas.via1(self.strips["OUT"], drain_y_n)
        for name, device in (("VCAS", cascode), ("VBN", source)):
            canvas.via1(self.strips[name], 1.0 - device.diff.bottom + device.pads[0].center().y + 0.1)
        d_y = n_pad_y + 0.05
        canvas.hline("met1", self.strips["D"], gate_x(inverter_x[0]), d_y, 0.32)
        canvas.via1(self.strips["D"], d_y)

    @classmethod
    def frame(cls, canvas):
        """Rails, taps and n-well, which the dummy shares."""
        width, height = cls.WIDTH, cls.HEIGHT
        canvas.hline("met1", 0, width, 0, cls.RAIL)
        canvas.hline("met1", 0, width, height, cls.RAIL)
        tap = 0.41
        for y, implant in ((0, "psdm"), (height, "nsdm")):
            canvas.hline("tap", 0.2, width - 0.2, y, tap)
            canvas.hline(implant, 0, width, y, tap + 2 * 0.125)    # nsd.5a and psd.5a: 0.125 um round the tap
            canvas.hline("li", 0.2, width - 0.2, y, 0.17)
            x = 0.45
            while x <= width - 0.45:
                canvas.square("licon", x, y, 0.17)
                canvas.square("mcon", x, y, 0.17)
                x += 0.5
        canvas.box("nwell", 0, 3.1, width, height + 0.4)

    @classmethod
    def source_x(cls, cascode):
        return cls.CASCODE_X + cascode.diff.right + 0.34

    def tracks(self):
        """Track centres from the VSS edge, in the order of TRACKS."""
        first = self.STRIP_GAP + 0.08 + self.TRACK_WIDTH / 2
        return {name: first + index * self.TRACK_PITCH for index, name in enumerate(self.TRACKS)}


class DummyCell:
    """lna_dac_dummy, the edge ring's stand-in for a unit.

    It keeps the unit's frame and its cascode XMCC and current source XMCS
    where the unit has them, so the outer units of the array see the same
    poly and diffusion as the inner ones. Switches and inverters are left
    out. Every terminal of both devices goes to the VSS rail inside the
    cell, so it needs no strip and no wiring from the array.

    LVS drops devices shorted this way, so it cannot tell a missing dummy.
    """

    def __init__(self, layout, devices):
        self.canvas = canvas = Canvas(layout, "lna_dac_dummy")
        source, cascode = devices["unit_source"], devices["unit_cascode"]

        # rails and taps
        UnitCell.frame(canvas)

        # XMCC and XMCS as in the unit
        cascode_x = UnitCell.CASCODE_X
        source_x = UnitCell.source_x(cascode)
        canvas.place(cascode.cell, cascode_x, 1.0 - cascode.diff.bottom)
        canvas.place(source.cell, source_x, 1.0 - source.diff.bottom)
        canvas.box("nsdm", cascode_x + cascode.diff.left - 0.125, 1.0 - 0.125, source_x + source.diff.right + 0.125,
                   1.0 + max(source.diff.height(), cascode.diff.height()) + 0.125)

        # drains, NS and the source to the rail
        n_bottom = 1.0
        col_width = cascode.columns[0].width()
        cascode_cols = [cascode_x + box.center().x for box in cascode.columns]
        source_cols = [source_x + box.center().x for box in source.columns]
        canvas.vline("met1", cascode_cols[0], 0, n_bottom + 0.01, col_width)
        canvas.box("met1", cascode_cols[1], 0, source_cols[0], n_bottom + cascode.diff.height() - 0.1)
        canvas.vline("met1", source_cols[1], 0, n_bottom, col_width)

        # gates down to the rail on met2
        for x, device in ((cascode_x, cascode), (source_x, source)):
            gate_x = x + device.gates[0].center().x
            pad_y = 1.0 - device.diff.bottom + device.pads[0].center().y + 0.1
            canvas.via1(gate_x, pad_y)
            canvas.vline("met2", gate_x, UnitCell.STRIP_GAP, pad_y, UnitCell.STRIP)
            canvas.via1(gate_x, 0.23)


# ==========================================================================
# DAC array
# ==========================================================================
def dac_sites(unit):
    """Group of every array site: "dummy", "base" or a bit number.

    The edge ring is dummies. Inside, each unit is paired with its mirror
    through the array centre, and the pairs are dealt out from the centre
    outwards to the group furthest behind its share. Every group then has
    its centroid on the centre and a share of every radius.
    """
    rows, columns = ARRAY_ROWS, ARRAY_COLUMNS
    groups = {"base": dac_netlist.BASE_UNITS // 2}
    groups |= {bit: dac_netlist.UNITS_PER_STEP * 2 ** bit // 2 for bit in range(dac_netlist.BITS)}
    mirror = lambda site: (rows - 1 - site[0], columns - 1 - site[1])
    sites = {(row, column): "dummy" for row in range(rows) for column in range(columns)}
    halves = [site for site in sites if 0 < site[0] < rows - 1 and 0 < site[1] < columns - 1 and site < mirror(site)]

    centre = ((columns - 1) * unit.WIDTH / 2, (rows - 1) * unit.HEIGHT / 2)
    def distance(site):
        dx, dy = site[1] * unit.WIDTH - centre[0], site[0] * unit.HEIGHT - centre[1]
        return round(math.hypot(dx, dy), 6), math.atan2(dy, dx)
    halves.sort(key=distance)

    # spare pairs at the far corners stay dummies
    dealt = halves[:sum(groups.values())]
    counts = dict.fromkeys(groups, 0)
    for index, site in enumerate(dealt, 1):
        group = max(groups, key=lambda name: (groups[name] * index / len(dealt) - counts[name], groups[name]))
        counts[group] += 1
        sites[site] = sites[mirror(site)] = group

    dummies = sum(group == "dummy" for group in sites.values())
    if dummies != dac_netlist.DUMMIES:
        raise SystemExit(f"the array holds {dummies} dummies, scripts/gen_lna_dac.py {dac_netlist.DUMMIES}")
    return sites


def site_nets(group):
    enable = "VDD" if group == "base" else f"TRIM{group}"
    return {"D": enable, "OUT": "VBPL", "VBN": "VBN", "VCAS": "VCAS"}


def draw_dac(layout, devices):
    unit = UnitCell(layout, devices)
    dummy = DummyCell(layout, devices)
    top = Canvas(layout, "lna_dac")
    rows, columns = ARRAY_ROWS, ARRAY_COLUMNS
    width, height = unit.WIDTH, unit.HEIGHT
    sites = dac_sites(unit)
    tracks = unit.tracks()
    right = columns * width

    def row_y(row, local):
        return row * height + local if row % 2 == 0 else (row + 1) * height - local

    # straps and trunks left of the array
    strap_x = {"VSS": -1.0, "VDD": -2.2}
    trunk_order = ["VBPL", "VCAS", "VBN"] + [f"TRIM{bit}" for bit in range(dac_netlist.BITS)]
    trunk_x = {name: -3.8 - index * 1.6 for index, name in enumerate(trunk_order)}
    array_top = rows * height

    # units and dummies, rows mirrored in turn
    for index in range(rows * columns):
        row, column = divmod(index, columns)
        x = column * width
        group = sites[row, column]
        top.place(dummy.canvas if group == "dummy" else unit.canvas, x, row_y(row, 0), mirror_y=row % 2 == 1)
        if group == "dummy":
            continue
        for strip, net in site_nets(group).items():
            strip_x = x + unit.strips[strip]
            if net in tracks:
                top.via2(strip_x, row_y(row, tracks[net]), UNIT_MA)    # 1 x via2, 0.005 mA
            elif net == "VDD":
                top.via1(strip_x, row_y(row, height - 0.23), UNIT_MA)
            else:
                top.via1(strip_x, row_y(row, 0.23), UNIT_MA)

    # tracks and their trunks
    row_current = columns * UNIT_MA
    for row in range(rows):
        for net, local in tracks.items():
            y = row_y(row, local)
            top.hline("met3", trunk_x[net] - 0.4, right, y, unit.TRACK_WIDTH)
            top.via3(trunk_x[net], y, row_current)    # 1 x via3, 0.05 mA

    # rails to the straps, each rail shared by two rows
    for boundary in range(rows + 1):
        net = "VSS" if boundary % 2 == 0 else "VDD"
        top.hline("met1", strap_x["VDD"] - 0.5, 0, boundary * height, wire_width("met1", 2 * row_current, unit.RAIL))
        top.via1(strap_x[net], boundary * height, 2 * row_current)    # 1 x via1, 0.10 mA

    bias = draw_dac_bias(top, devices, strap_x, trunk_x)

    for net, x in strap_x.items():
        bottom = bias[net]
        top.vline("met2", x, bottom, array_top + 1.0, wire_width("met2", DAC_MA + 4 * BIAS_MA, 0.8))
        top.label("met2", net, x, array_top + 0.8)
    for net, x in trunk_x.items():
        bottom = bias.get(net, row_y(0, tracks[net]) - 0.2)
        top.vline("met4", x, bottom, array_top + 1.0, 0.8)
        if net != "VCAS":
            top.label("met4", net, x, array_top + 0.8)
    return top


def draw_dac_bias(top, devices, strap_x, trunk_x):
    """VBPL diode, cascode bias and VBPL bypass under the array.

    Returns the lowest point that each strap and trunk must reach.
    """
    upper = {"VSS": -1.2, "VDD": -2.1, "VBPL": -3.0, "VCAS": -3.9, "NB": -4.8}
    ring_top = -5.8
    order = [("cascode_diode", ["VSS", "VCAS"], "VCAS", "VSS"),
             ("cascode_p", ["VDD", "VCAS"], "NB", "VDD"),
             ("cascode_p", ["VDD", "NB"], "NB", "VDD"),
             ("cascode_n", ["VSS", "NB"], "VBN", "VSS"),
             ("cascode_n", ["VSS", "NB"], "VBN", "VSS"),
             ("diode_vbpl", ["VDD", "VBPL"], "VBPL", "VDD"),
             ("diode_vbpl", ["VDD", "VBPL"], "VBPL", "VDD")]

    # XMPD's two fingers carry the DAC current, the others the cascode bias
    finger_current = {"diode_vbpl": DAC_MA / 2}
    x = 1.0
    placed = []
    for name, column_nets, gate_net, ring_net in order:
        device = devices[name]
        item = Placed(top, device, x - device.bbox.left, ring_top - device.bbox.top)
        placed.append((item, column_nets, gate_net, ring_net))
        x = item.bbox.right + 2.0
    bottom = min(item.bbox.bottom for item, *_ in placed)
    lower = {net: bottom - 1.0 - index * 0.9 for index, net in enumerate(["VCAS", "NB", "VBN", "VBPL"])}
    nb_jumper = x

    reach = {net: [] for net in set(upper) | set(lower)}
    for item, column_nets, gate_net, ring_net in placed:
        current = finger_current.get(item.cell.name, BIAS_MA)
        for index, net in enumerate(column_nets):
            column = item.column(index)
            via_y = column.top - 0.2
            top.box("met1", column.center().x - 0.16, via_y - 0.16, column.center().x + 0.16, column.top)
            top.via1(column.center().x, via_y, current)    # 1 x via1, XMPD 0.215 mA
            top.vline("met2", column.center().x, via_y, upper[net], wire_width("met2", current, 0.32))
            top.via2(column.center().x, upper[net], current)    # 1 x via2, XMPD 0.215 mA
            reach[net].append(column.center().x)
        pad = item.pad()
        top.via1(pad.center().x, pad.center().y)
        top.vline("met2", pad.center().x, lower[gate_net], pad.center().y, 0.32)
        top.via2(pad.center().x, lower[gate_net])
        reach[gate_net].append(pad.center().x)
        ring = item.ring
        tie_x, tie_y = ring.left + 0.085, ring.top - 0.085
        top.mcon(tie_x, tie_y)
        top.via1(tie_x, tie_y)
        top.vline("met2", tie_x, tie_y, upper[ring_net], 0.32)
        top.via2(tie_x, upper[ring_net])
        reach[ring_net].append(tie_x)

    # NB, gate bus to drain bus
    for y in (upper["NB"], lower["NB"]):
        top.via2(nb_jumper, y)
    top.vline("met2", nb_jumper, lower["NB"], upper["NB"], 0.32)
    reach["NB"].append(nb_jumper)

    # buses to straps and trunks
    # XMPD's current crosses the upper VDD and VBPL buses, the bias current the rest
    bus_current = {"VDD": DAC_MA + 2 * BIAS_MA, "VBPL": DAC_MA}
    ends = strap_x | trunk_x
    for buses in (upper, lower):
        for net, y in buses.items():
            current = bus_current.get(net, 2 * BIAS_MA) if buses is upper else 0.0
            points = [x for x in reach[net]] + ([ends[net]] if net in ends else [])
            if net in trunk_x:
                top.via3(trunk_x[net], y, current)    # 1 x via3, VBPL 0.43 mA
            elif net in strap_x:
                top.via2(strap_x[net], y, current)    # 1 x via2, VDD 0.45 mA
            top.hline("met3", min(points) - 0.25, max(points) + 0.25, y, wire_width("met3", current, 0.5))

    # VBPL bypass, top plate on VBPL and bottom plate on VDD
    mim = devices["bypass"]
    mim_top = lower["VBPL"] - 3.0
    plate = Placed(top, mim, 0.0, mim_top - mim.bbox.top)
    box = plate.bbox
    tab_y = box.bottom + 2.0
    top.hline("met3", strap_x["VDD"] - 0.4, box.left + 1.0, tab_y, 1.0)
    top.via2(strap_x["VDD"], tab_y)
    top.hline("met4", trunk_x["VBPL"] - 0.4, box.left + 2.0, box.top - 3.0, 1.0)

    low = {net: y - 0.3 for net, y in (upper | lower).items()}
    low["VDD"] = tab_y - 0.6
    low["VBPL"] = box.top - 3.6
    return low


# ==========================================================================
# Active inductor
# ==========================================================================
RESISTOR_CELLS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def resistor(size):
    return (f"sky130_fd_pr__res_high_po_{RESISTOR_CELLS[size['w']]}", {"l": size["l"]})


def loss_drains():
    """Net of every drain column of the PMOS row, common-centroid about XMPM."""
    half = ["X" if index % 4 in (0, 3) else "XB" for index in range(LOSS_FINGERS // 2)]
    drains = half + ["NT"] * (MIRROR_FINGERS // 2) + half[::-1]
    if drains.count("X") * 2 != LOSS_FINGERS or drains.count("XB") * 2 != LOSS_FINGERS:
        raise SystemExit("LOSS_FINGERS must be a multiple of 4 plus 2 for the ABBA row")
    return drains


def pair_segments():
    """Columns and gates of every two-finger segment of the NMOS row.

    A segment holds one sense finger and the cross finger stacked on it.
    Segments run ABBA, so each device's centroid is the row centre, and turn
    round every second pair, so the sense and cross fingers share it too.
    """
    if PAIR_FINGERS % 2:
        raise SystemExit("PAIR_FINGERS must be even for the ABBA row")
    dummy = (["VSS"] * 3, ["VSS"] * 2)
    segments = [dummy]
    for position in range(2 * PAIR_FINGERS):
        side = "A" if position % 4 in (0, 3) else "B"
        columns = ["VSS", "S" + side, "X" if side == "A" else "XB"]
        gates = ["GS" + side, "GX" + side]
        if position % 4 in (2, 3):
            columns, gates = columns[::-1], gates[::-1]
        segments.append((columns, gates))
    return segments + [dummy]


def strip_vias(canvas, column, step=0.6):
    """met2 strip over a source or drain column, tied down along its length."""
    x = column.center().x
    canvas.vline("met2", x, column.bottom, column.top, 0.32)
    y = column.bottom + 0.3
    while y <= column.top - 0.2:
        canvas.via1(x, y)
        y += step


def draw_ai(layout, devices):
    top = Canvas(layout, "lna_ai")
    strip_x = 8.0          # X, XB, SA, SB verticals, on the coupling caps' bottom-plate strips
    vss_x = 2.0            # VSS verticals at both sides of the centre
    vertical = 0.8         # met4 verticals
    vss_width = 1.4        # three via3 columns
    vdd_width = 1.6        # four via3 columns

    # ------------------------------------------------------------ NMOS row
    segment = devices["pair_segment"]
    plan = pair_segments()
    pitch = 2.4
    row = []
    for index in range(len(plan)):
        centre = (index - (len(plan) - 1) / 2) * pitch
        row.append(Placed(top, segment, centre - segment.diff.center().x, -segment.diff.bottom))
    diff_top = segment.diff.height()
    left, right = row[0].diff.left, row[-1].diff.right
    top.box("nsdm", left - 0.125, -0.125, right + 0.125, diff_top + 0.125)
    ring_n = (left - 0.75, -0.75, right + 0.75, diff_top + 1.0)
    top.tap_ring(*ring_n, "psdm")

    buses_n = {"X": 5.4, "XB": 4.2, "VSS": 3.0, "SB": 1.8, "SA": 0.6}
    gate_buses = {"GSB": diff_top + 2.0, "GSA": diff_top + 2.9, "GXB": diff_top + 3.8, "GXA": diff_top + 4.7}
    gate_x = {"GXA": -(strip_x + 16.4), "GSA": -(strip_x + 16.4), "GXB": strip_x + 16.4, "GSB": strip_x + 16.4}
    reach = {net: [x] for net, x in gate_x.items()}
    for placed, (columns, gates) in zip(row, plan):
        for index, net in enumerate(columns):
            column = placed.column(index)
            strip_vias(top, column)
            top.square("via2", column.center().x, buses_n[net], 0.2)    # 1 x via2, 0.40 mA a finger
        for index, net in enumerate(gates):
            pad = placed.pad(index)
            x, y = pad.center().x, pad.center().y + 0.05
            if net == "VSS":
                top.vline("met1", x, pad.bottom, ring_n[3], 0.29)
                top.mcon(x, ring_n[3])
                continue
            top.via1(x, y)
            top.vline("met2", x, y, gate_buses[net], 0.32)
            top.via2(x, gate_buses[net])
            reach[net].append(x)
    for net, y in buses_n.items():
        top.hline("met3", left, right, y, wire_width("met3", SIDE_MA, 0.8))
    for x in (ring_n[0], ring_n[2]):
        top.hline("met3", x - 0.2, left if x < 0 else right, buses_n["VSS"], 0.8)
        top.stack(x, buses_n["VSS"], "li", "met3")
    for net, y in gate_buses.items():
        top.hline("met3", min(reach[net]) - 0.25, max(reach[net]) + 0.25, y, 0.5)

    # ------------------------------------------------------------ PMOS row
    loss = devices["loss_row"]
    drains = loss_drains()
    centre_column = loss.columns[2 * (len(drains) // 2) + 1]
    nt_y = gate_buses["GXA"] + 1.1
    prow = Placed(top, loss, -centre_column.center().x, 0, bottom=nt_y + 1.0)
    p_bottom = prow.diff.bottom
    buses_p = {"VDD": p_bottom + 3.35, "X": p_bottom + 2.0, "XB": p_bottom + 0.65}
    for index, column in enumerate(prow.columns):
        net = "VDD" if index % 2 == 0 else drains[index // 2]
        strip_vias(top, column)
        if net == "NT":
            top.vline("met2", column.center().x, nt_y, column.bottom, 0.32)
            top.stack(column.center().x, nt_y, "met2", "met4", MIRROR_MA)    # 1 x via2 and via3, 0.38 mA
        else:
            top.square("via2", column.center().x, buses_p[net], 0.2)        # 1 x via2, 0.19 mA, two fingers
    ring_p = prow.ring
    for net, y in buses_p.items():
        top.hline("met3", prow.diff.left, prow.diff.right, y, wire_width("met3", PMOS_ROW_MA, 0.9))
    for x in (ring_p.left + 0.085, ring_p.right - 0.085):
        top.hline("met3", x, prow.diff.left if x < 0 else prow.diff.right, buses_p["VDD"], 0.9)
        top.stack(x, buses_p["VDD"], "li", "met3")

    # gate bars round the row, both ends
    pads = list(prow.pads.values())
    bars = []
    for above in (True, False):
        side = [pad for pad in pads if (pad.bottom > prow.diff.top) == above]
        y = side[0].center().y
        bars.append(y)
        top.hline("met1", ring_p.left - 1.2, ring_p.right + 1.2, y, side[0].height())
    for x in (ring_p.left - 1.05, ring_p.right + 1.05):
        top.vline("met1", x, min(bars) - 0.115, max(bars) + 0.115, 0.3)
    top.label("met1", "VBPL", ring_p.left - 1.05, (bars[0] + bars[1]) / 2)

    # ------------------------------------------------------------ coupling caps
    coupling = devices["coupling"]
    caps_up = ring_p.top + 2.2
    caps_down = ring_n[1] - 2.5
    caps = {}
    for name, orientation, edge, vertical_place in (
            ("XCXA", db.DTrans.R0, {"right": -strip_x + 0.24}, {"bottom": caps_up}),
            ("XCXB", db.DTrans.M90, {"left": strip_x - 0.24}, {"bottom": caps_up}),
            ("XCSA", db.DTrans.R0, {"right": -strip_x + 0.24}, {"top": caps_down}),
            ("XCSB", db.DTrans.M90, {"left": strip_x - 0.24}, {"top": caps_down})):
        caps[name] = Placed(top, coupling, orientation=orientation, **edge, **vertical_place)
    for name in caps:
        plate, strip = caps[name].met4[0], caps[name].met4[1]
        caps[name].plate, caps[name].strip = plate, strip

    # bottom plates: X and XB up from the NMOS row, SA and SB down
    for net, cap, start in (("XB", "XCXA", buses_n["XB"]), ("X", "XCXB", buses_n["XB"])):
        x = caps[cap].strip.center().x
        top.vline("met4", x, start, caps[cap].strip.bottom + 0.3, wire_width("met4", SIDE_MA, vertical))
        top.via3(x, buses_n[net], SIDE_MA, columns=3)                  # 6 x via3, 2.4 mA
        top.via3(x, buses_p[net], LOSS_P_MA, columns=2)                # 4 x via3, 1.84 mA
    for net, cap, start in (("SB", "XCSA", buses_n["SB"]), ("SA", "XCSB", buses_n["SB"])):
        x = caps[cap].strip.center().x
        top.vline("met4", x, caps[cap].strip.top - 0.3, start, vertical)
        top.via3(x, buses_n[net])
    top.label("met4", "X", caps["XCXB"].strip.center().x, (buses_p["X"] + buses_n["X"]) / 2)

    # top plates: gate buses to the plates' near edges
    for net, cap in (("GXA", "XCXA"), ("GXB", "XCXB")):
        top.vline("met4", gate_x[net], gate_buses["GXB"], caps[cap].plate.bottom + 0.5, vertical)
        top.via3(gate_x[net], gate_buses[net])
    for net, cap in (("GSA", "XCSA"), ("GSB", "XCSB")):
        top.vline("met4", gate_x[net], caps[cap].plate.top - 0.5, gate_buses["GSA"], vertical)
        top.via3(gate_x[net], gate_buses[net])

    # ------------------------------------------------------------ port caps and resistors
    top_row = caps["XCXA"].bbox.top + 2.0
    bottom_row = caps["XCSA"].bbox.bottom - 2.0
    vss_top, vdd_top = top_row + 14.0, top_row + 15.5
    nt_rail, vss_bottom = bottom_row - 10.0, bottom_row - 12.0

    def small_cap(device, line_x, mirrored):
        """A small MIM whose top plate reaches over a strip's line, bottom plate to VSS."""
        where = {"bottom": top_row}
        overlap = 0.6 + device.bbox.right - device.met4[0].right
        if mirrored:
            placed = Placed(top, device, orientation=db.DTrans.M90, left=line_x - overlap, **where)
        else:
            placed = Placed(top, device, right=line_x + overlap, **where)
        plate, strip = placed.met4[0], placed.met4[1]
        vss = vss_x if mirrored else -vss_x
        top.hline("met4", min(strip.center().x, vss), max(strip.center().x, vss), strip.center().y, 0.8)
        return plate

    port_plates = {}
    for net, cap, mirrored in (("XB", "XCXA", False), ("X", "XCXB", True)):
        x = caps[cap].strip.center().x
        plate = small_cap(devices["port_cap"], x, mirrored)
        top.vline("met4", x, caps[cap].strip.top - 0.3, plate.bottom + 0.5, vertical)
        port_plates[net] = plate

    def horizontal_resistor(device, inner_x, mirrored, y_edge, above):
        orientation = db.DTrans.R270 if mirrored else db.DTrans.R90
        where = {"bottom": y_edge} if above else {"top": y_edge}
        placed = (Placed(top, device, orientation=orientation, left=inner_x, **where) if mirrored else
                  Placed(top, device, orientation=orientation, right=inner_x, **where))
        ends = sorted(placed.met1, key=lambda box: abs(box.center().x))
        ring = placed.ring
        tie = (ring.left + 0.085, ring.top - 0.085) if above else (ring.left + 0.085, ring.bottom + 0.085)
        if mirrored:
            tie = (ring.right - 0.085, tie[1])
        return ends[0], ends[1], tie

    def supply(x, y, rail_y, current=0.0, least=1):
        top.stack(x, y, "met1", "met4", current, columns=3 if least > 1 else 1, least=least)
        top.vline("met4", x, min(y, rail_y), max(y, rail_y), wire_width("met4", current, vertical))
        top.vias("via3", x, rail_y, current, 2 if least > 1 else 1, min(least, 4))

    def ring_tie(point, rail_y):
        x, y = point
        top.stack(x, y, "li", "met2")
        top.vline("met2", x, min(y, rail_y), max(y, rail_y), 0.32)
        top.via2(x, rail_y)

    for sign, mirrored in ((-1, False), (1, True)):
        cross, sense = caps["XCXA" if sign < 0 else "XCXB"], caps["XCSA" if sign < 0 else "XCSB"]

        # loss share beside the port cap, plate to VDD
        plate = port_plates["XB" if sign < 0 else "X"]
        edge = plate.left if sign < 0 else plate.right
        inner, outer, tie = horizontal_resistor(devices["loss_res"], edge + sign * 2.0, mirrored, top_row, True)
        # 0.55 mA needs 2 cuts a level. Each head gets 9 x via1, via2 and via3, and
        # the rail 4 x via3, because the stacks sit in series with the loss and
        # lower G/gm (about 1.3 ohm a head instead of 5.7 ohm with 2 cuts).
        top.stack(inner.center().x, inner.center().y, "met1", "met4", LOSS_RES_MA, columns=3, least=9)
        top.hline("met4", min(edge, inner.center().x), max(edge, inner.center().x), inner.center().y,
                  wire_width("met4", LOSS_RES_MA, vertical))
        supply(outer.center().x, outer.center().y, vdd_top, LOSS_RES_MA, least=9)
        ring_tie(tie, vss_top)

        # gate bias of the cross pair, plate top edge to VDD
        inner, outer, tie = horizontal_resistor(devices["bias_res"], sign * (strip_x + 4.0), mirrored,
                                                top_row + 10.0, True)
        top.stack(outer.center().x, outer.center().y, "met1", "met4")
        top.vline("met4", outer.center().x, cross.plate.top - 0.5, outer.center().y, vertical)
        supply(inner.center().x, inner.center().y, vdd_top)
        ring_tie(tie, vss_top)

        # gate bias of the sense pair, plate bottom edge to NT
        inner, outer, tie = horizontal_resistor(devices["bias_res"], sign * (strip_x + 4.0), mirrored,
                                                bottom_row, False)
        top.stack(outer.center().x, outer.center().y, "met1", "met4")
        top.vline("met4", outer.center().x, outer.center().y, sense.plate.bottom + 0.5, vertical)
        top.stack(inner.center().x, inner.center().y, "met1", "met3")
        top.vline("met3", inner.center().x, nt_rail, inner.center().y, 0.5)
        ring_tie(tie, vss_bottom)

    # ------------------------------------------------------------ tail diode
    tail = devices["tail"]
    drain = tail.columns[1]
    placed = Placed(top, tail, -drain.center().x, 0, top=bottom_row)
    top.stack(0, placed.column(1).center().y, "met1", "met4", MIRROR_MA)    # 2 x via1, 1 x via2 and via3, 0.38 mA
    source = placed.column(0)
    ring = placed.ring
    top.vline("met1", source.center().x, source.top - 0.5, ring.top - 0.085, 0.29)
    top.mcon(source.center().x, ring.top - 0.085)

    # The tail current leaves on metal to the VSS vertical, not through the ring's li.
    source_y = source.top - 0.8
    top.via1(source.center().x, source_y, MIRROR_MA)                          # 2 x via1, 0.38 mA
    top.hline("met2", -vss_x, source.center().x, source_y, wire_width("met2", MIRROR_MA, 0.32))
    top.stack(-vss_x, source_y, "met2", "met4", MIRROR_MA)                      # 1 x via2 and via3, 0.38 mA
    pad = placed.pad()
    top.via1(pad.center().x, pad.center().y)
    top.vline("met2", pad.center().x, nt_rail, pad.center().y, 0.32)
    top.via2(pad.center().x, nt_rail)
    ring_tie((ring.right - 0.085, ring.bottom + 0.085), vss_bottom)
    top.vline("met4", 0, nt_rail, nt_y, vertical)
    top.via3(0, nt_rail)

    # ------------------------------------------------------------ rails
    width = caps["XCXB"].bbox.right
    top.hline("met3", -width, width, vss_top, 1.0)
    top.hline("met3", -width, width, vdd_top, wire_width("met3", PMOS_ROW_MA + 2 * LOSS_RES_MA, 1.4))
    top.hline("met3", -width, width, nt_rail, 0.6)
    top.hline("met3", -width, width, vss_bottom, wire_width("met3", 2 * SIDE_MA + MIRROR_MA, 1.0))
    for sign in (-1, 1):
        top.vline("met4", sign * vss_x, vss_bottom, vss_top, wire_width("met4", SIDE_MA + MIRROR_MA, vss_width))
        for y in (vss_bottom, vss_top, buses_n["VSS"]):
            top.via3(sign * vss_x, y, SIDE_MA + MIRROR_MA, columns=3)    # 6 x via3, 2.78 mA
    top.vline("met4", 0, buses_p["VDD"], vdd_top, wire_width("met4", PMOS_ROW_MA, vdd_width))
    # three rows, raised off the bus's lower neighbour onto the riser
    top.via3(0, buses_p["VDD"] + 0.15, PMOS_ROW_MA, columns=4)           # 12 x via3, 4.06 mA
    top.via3(0, vdd_top, PMOS_ROW_MA, columns=4)                         # 12 x via3, 4.06 mA
    top.label("met3", "VDD", -width + 1.0, vdd_top)
    top.label("met3", "VSS", -width + 1.0, vss_bottom)
    return top


# ==========================================================================
# Main
# ==========================================================================
def dac_devices():
    return {
        "unit_source": mos("nfet", UNIT_SOURCE, guard=0, botc=0),
        "unit_cascode": mos("nfet", UNIT_CASCODE, guard=0, botc=0),
        "unit_switch": mos("nfet", UNIT_SWITCH, guard=0, botc=0),
        "unit_driver": mos("pfet", UNIT_DRIVER_P, guard=0, topc=0),
        "diode_vbpl": mos("pfet", DIODE_VBPL, guard=1, topc=0),
        "cascode_n": mos("nfet", CASCODE_NB, guard=1, topc=0),
        "cascode_p": mos("pfet", CASCODE_PB, guard=1, topc=0),
        "cascode_diode": mos("nfet", CASCODE_DIODE, guard=1, topc=0),
        "bypass": ("sky130_fd_pr__cap_mim_m3_1", BYPASS_MIM),
    }


def ai_devices():
    return {
        "loss_row": mos("pfet", LOSS_P | {"nf": 2 * LOSS_FINGERS + MIRROR_FINGERS}, guard=1),
        "pair_segment": mos("nfet", PAIR_N | {"nf": 2}, guard=0, botc=0),
        "tail": mos("nfet", TAIL_N, guard=1, topc=0),
        "coupling": ("sky130_fd_pr__cap_mim_m3_1", COUPLING_MIM),
        "port_cap": ("sky130_fd_pr__cap_mim_m3_1", PORT_MIM),
        "loss_res": resistor(LOSS_RES),
        "bias_res": resistor(BIAS_RES),
    }


# nsd.5a and psd.5a of the kit's periphery rules: nsdm or psdm encloses its
# diffusion and tap by 0.125 um, except where N+ butts P+
IMPLANT_ENCLOSURE = 0.125


def implant_faults(layout, cell):
    """Where nsdm or psdm encloses diffusion or tap by less than the rule.

    Returns each rule's faults as the midpoints (um) of the short diffusion
    edges, and under "no implant" the centres of diffusion or tap that
    neither implant covers. An edge where N+ butts P+ is exempt.
    """
    region = lambda name: db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    active = (region("diff") + region("tap")).merged()
    nsdm, psdm = region("nsdm"), region("psdm")
    distance = round(IMPLANT_ENCLOSURE / layout.dbu)
    point = lambda box: (round(box.center().x * layout.dbu, 3), round(box.center().y * layout.dbu, 3))
    faults = {}
    for rule, implant, other in (("nsd.5a", nsdm, psdm), ("psd.5a", psdm, nsdm)):
        inner = active & implant
        butting = inner.edges() & (active & other).edges()
        short = implant.enclosing_check(inner, distance).second_edges() - butting
        faults[rule] = sorted(point(edge.bbox()) for edge in short.each())
    faults["no implant"] = sorted(point(polygon.bbox()) for polygon in (active - nsdm - psdm).each())
    return faults


def write(layout, top, path):
    for rule, places in implant_faults(layout, top.cell).items():
        if places:
            raise SystemExit(f"{top.cell.name}: {len(places)} faults of {rule}, first at {places[:3]} um")
    options = db.SaveLayoutOptions()
    options.add_cell(top.cell.cell_index())
    layout.write(str(path), options)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--output", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--cells", nargs="*", default=["lna_dac", "lna_ai"])
    args = parser.parse_args()
    args.output.mkdir(parents=True, exist_ok=True)

    if "lna_dac" in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        devices = generate_devices(layout, dac_devices(), args.output / "devices_dac")
        write(layout, draw_dac(layout, devices), args.output / "lna_dac.gds")
    if "lna_ai" in args.cells:
        layout = db.Layout()
        layout.dbu = 0.001
        devices = generate_devices(layout, ai_devices(), args.output / "devices_ai")
        write(layout, draw_ai(layout, devices), args.output / "lna_ai.gds")


if __name__ == "__main__":
    main()
