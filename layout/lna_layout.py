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
UNIT_SOURCE    = dict(w=0.72, l=0.5)     # XMCS and XMCC, one series stack
UNIT_SWITCH    = dict(w=0.42, l=0.15)    # XMSO, XMSD, XMIN1, XMIN2
UNIT_DRIVER_P  = dict(w=0.84, l=0.15)    # XMIP1, XMIP2

# DAC bias
DIODE_VBPL     = dict(w=4, l=0.2, nf=2)  # XMPD, per finger
CASCODE_NB     = dict(w=0.6, l=0.5, nf=2)  # XMNB, per finger
CASCODE_PB     = dict(w=2, l=1, nf=1)    # XMPB and XMPC
CASCODE_DIODE  = dict(w=0.42, l=1.6, nf=1)  # XMNC
BYPASS_MIM     = dict(w=30, l=30)        # XCBP

# DAC array, edge ring of dummies included
ARRAY_ROWS     = 13
ARRAY_COLUMNS  = 10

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
        self.square("met2", x, y, 0.37)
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
        tap = region("tap")
        self.ring = None if tap.is_empty() else tap.bbox().to_dtype(layout.dbu)
        self.bbox = cell.dbbox()


class Placed:
    """A device placed in a canvas, with its terminals in the canvas's um."""

    def __init__(self, canvas, device, x, y):
        canvas.place(device.cell, x, y)
        self.device = device
        self.offset = db.DVector(snap(x), snap(y))

    def column(self, index):
        return self.device.columns[index].moved(self.offset)

    def pad(self, index=0):
        return self.device.pads[index].moved(self.offset)

    @property
    def ring(self):
        return self.device.ring.moved(self.offset)

    @property
    def bbox(self):
        return self.device.bbox.moved(self.offset)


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
    if group == "dummy":
        return {"D": "VSS", "OUT": "VDD", "VBN": "VSS", "VCAS": "VCAS"}
    enable = "VDD" if group == "base" else f"TRIM{group}"
    return {"D": enable, "OUT": "VBPL", "VBN": "VBN", "VCAS": "VCAS"}


def draw_dac(layout, devices):
    unit = UnitCell(layout, devices)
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

    # units, rows mirrored in turn
    for index in range(rows * columns):
        row, column = divmod(index, columns)
        x = column * width
        top.place(unit.canvas, x, row_y(row, 0), mirror_y=row % 2 == 1)
        for strip, net in site_nets(sites[row, column]).items():
            strip_x = x + unit.strips[strip]
            if net in tracks:
                top.via2(strip_x, row_y(row, tracks[net]))
            elif net == "VDD":
                top.via1(strip_x, row_y(row, height - 0.23))
            else:
                top.via1(strip_x, row_y(row, 0.23))

    # tracks and their trunks
    for row in range(rows):
        for net, local in tracks.items():
            y = row_y(row, local)
            top.hline("met3", trunk_x[net] - 0.4, right, y, unit.TRACK_WIDTH)
            top.via3(trunk_x[net], y)

    # rails to the straps
    for boundary in range(rows + 1):
        net = "VSS" if boundary % 2 == 0 else "VDD"
        top.hline("met1", strap_x["VDD"] - 0.5, 0, boundary * height, unit.RAIL)
        top.via1(strap_x[net], boundary * height)

    bias = draw_dac_bias(top, devices, strap_x, trunk_x)

    for net, x in strap_x.items():
        bottom = bias[net]
        top.vline("met2", x, bottom, array_top + 1.0, 0.8)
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
        for index, net in enumerate(column_nets):
            column = item.column(index)
            via_y = column.top - 0.2
            top.box("met1", column.center().x - 0.16, via_y - 0.16, column.center().x + 0.16, column.top)
            top.via1(column.center().x, via_y)
            top.vline("met2", column.center().x, via_y, upper[net], 0.32)
            top.via2(column.center().x, upper[net])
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
    ends = strap_x | trunk_x
    for buses in (upper, lower):
        for net, y in buses.items():
            points = [x for x in reach[net]] + ([ends[net]] if net in ends else [])
            if net in trunk_x:
                top.via3(trunk_x[net], y)
            elif net in strap_x:
                top.via2(strap_x[net], y)
            top.hline("met3", min(points) - 0.25, max(points) + 0.25, y, 0.5)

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
# Main
# ==========================================================================
def dac_devices():
    return {
        "unit_source": mos("nfet", UNIT_SOURCE | {"nf": 2}, guard=0, botc=0),
        "unit_switch": mos("nfet", UNIT_SWITCH, guard=0, botc=0),
        "unit_driver": mos("pfet", UNIT_DRIVER_P, guard=0, topc=0),
        "diode_vbpl": mos("pfet", DIODE_VBPL | {"nf": 1}, guard=1, topc=0),
        "cascode_n": mos("nfet", CASCODE_NB | {"nf": 1}, guard=1, topc=0),
        "cascode_p": mos("pfet", CASCODE_PB, guard=1, topc=0),
        "cascode_diode": mos("nfet", CASCODE_DIODE, guard=1, topc=0),
        "bypass": ("sky130_fd_pr__cap_mim_m3_1", BYPASS_MIM),
    }


def write(layout, top, path):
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


if __name__ == "__main__":
    main()
