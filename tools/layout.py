#!/usr/bin/env python3
# ==============================================================================
# layout.py   drawn core cells from the kit's PCells
# ==============================================================================
"""Draws the core cells from the kit's KLayout PCells with gdstk."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import gdstk

KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
ROOT = Path(__file__).resolve().parent.parent
CELLS = ["mt_negr", "mt_varbank", "mt_qdac", "mt_inpair"]

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV   = (1, 0)
NWELL   = (31, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
VIA1    = (19, 0)
METAL2  = (10, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)
VIA3    = (49, 0)
METAL4  = (50, 0)
VIA4    = (66, 0)
METAL5  = (67, 0)
TOPVIA1 = (125, 0)
TOPMET1 = (126, 0)
POLYRES = (128, 0)
PIN     = 2

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS   = [VIA1, VIA2, VIA3, VIA4]

# ------------------------------------------------------------------------------
# Rules used by the wiring (um)
# ------------------------------------------------------------------------------
GRID       = 0.005
CONT_SIZE  = 0.16
VIA_SIZE   = 0.19
VIA_END    = 0.05     # metal endcap over a via or contact
PAD_LENGTH = 0.50     # via pads meet the 0.144 um2 metal area rule
TRUNK      = 0.40
LINK       = 0.50


def snap(value):
    return round(value / GRID) * GRID


# ==============================================================================
# Schematic reader
# ==============================================================================
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def value_um(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0) * 1e6


def read_subckt(path, name):
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].lower() == "x":
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices.append({"name": words[0].lower(), "nodes": plain[:-1],
                            "model": plain[-1], "params": params})
    if ports is None:
        raise SystemExit(f"layout: no subcircuit {name} in {path}")
    return ports, devices


# ==============================================================================
# Kit PCells
# ==============================================================================
class Kit:
    def __init__(self):
        sys.path.append(str(KLAYOUT_TECH / "python"))
        sys.path.append(str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python"))
        import pya
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cache = {}

    def device(self, name, **params):
        key = name + "".join(f"_{k}{v}" for k, v in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        if key in self.cache:
            return self.cache[key]

        made = self.layout.create_cell(name, "SG13_dev", params)
        if made is None:
            raise SystemExit(f"layout: the kit has no PCell {name}")
        made.flatten(True)
        cell = gdstk.Cell(key)

        # Pin shapes and texts of the PCell are left out, so the only
        # labels that Magic sees are the ports of the top cell.
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.datatype == PIN:
                continue
            for shape in made.shapes(index).each():
                if shape.is_text():
                    continue
                polygon = shape.dpolygon
                points = [(point.x, point.y) for point in polygon.each_point_hull()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
        self.cache[key] = cell
        return cell


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(found)


# ==============================================================================
# Drawing helpers
# ==============================================================================
def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y):
    half = VIA_SIZE / 2
    rect(cell, VIAS[level - 1], x - half, y - half, x + half, y + half)


def pad(cell, layer, x, y, vertical=True):
    across = VIA_SIZE / 2 + VIA_END
    along = PAD_LENGTH / 2
    if vertical:
        rect(cell, layer, x - across, y - along, x + across, y + along)
    else:
        rect(cell, layer, x - along, y - across, x + along, y + across)


def stack(cell, x, y, bottom, top):
    """Vias from metal bottom to metal top at one spot, with pads between."""
    for level in range(bottom, top):
        via(cell, level, x, y)
        if level > bottom:
            pad(cell, METALS[level - 1], x, y)


def port(cell, name, layer, x0, y0, x1, y1):
    rect(cell, (layer[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=layer[0], texttype=PIN))


def place(cell, child, x, y, flip_x=False, flip_y=False, turn=0):
    """Places child at (x, y). flip_y mirrors y, flip_x mirrors x, turn is
    counterclockwise in quarter turns, applied after the mirrors."""
    rotation = turn * math.pi / 2
    reflect = flip_x != flip_y
    if flip_x:
        rotation += math.pi
    cell.add(gdstk.Reference(child, origin=(snap(x), snap(y)), rotation=rotation,
                             x_reflection=reflect))


def transform(box, x, y, flip_x=False, flip_y=False, turn=0):
    x0, y0, x1, y1 = box
    corners = [(x0, y0), (x1, y1)]
    moved = []
    for px, py in corners:
        if flip_y:
            py = -py
        if flip_x:
            px = -px
        for _ in range(turn % 4):
            px, py = -py, px
        moved.append((px + x, py + y))
    (ax, ay), (bx, by) = moved
    return (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))


# ==============================================================================
# MOS unit with gate, source and drain straps
# ==============================================================================
class Mos:
    """An nmos PCell with a contacted poly strap above the fingers. A wired
    unit takes its source, drain and gate to Metal2 straps; a tied unit
    shorts every terminal on Metal1 and serves as a dummy."""

    def __init__(self, kit, w, l, ng, tied=False):
        device = kit.device("nmos", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.cell = gdstk.Cell(device.name + ("_tied" if tied else "_wired"))
        self.cell.add(gdstk.Reference(device))

        active = boxes(device, ACTIV)
        self.width = max(box[2] for box in active)
        stripes = boxes(device, METAL1)
        gates = boxes(device, GATPOLY)
        finger = max(box[3] for box in stripes)
        self.finger = finger
        centres = [(box[0] + box[2]) / 2 for box in gates]

        # Gate strap
        rect(self.cell, GATPOLY, centres[0] - 0.15, finger + 0.10, centres[-1] + 0.15, finger + 0.48)
        for xc in centres:
            rect(self.cell, CONT, xc - CONT_SIZE / 2, finger + 0.25, xc + CONT_SIZE / 2, finger + 0.41)
        if tied:
            rect(self.cell, METAL1, stripes[0][0], finger + 0.22, stripes[-1][2], finger + 0.44)
            for x0, _, x1, _ in stripes:
                rect(self.cell, METAL1, x0, finger - 0.1, x1, finger + 0.3)
            self.tie = (stripes[0][0], finger + 0.22, stripes[-1][2], finger + 0.44)
            return

        rect(self.cell, METAL1, centres[0] - 0.15, finger + 0.22, centres[-1] + 0.15, finger + 0.44)
        for xc in centres:
            via(self.cell, 1, xc, finger + 0.33)
        self.gate = (finger + 0.18, finger + 0.48)
        rect(self.cell, METAL2, centres[0] - 0.15, self.gate[0], centres[-1] + 0.15, self.gate[1])

        # Source and drain straps
        self.source = (finger * 0.25 - 0.3, finger * 0.25 + 0.3)
        self.drain = (finger * 0.75 - 0.3, finger * 0.75 + 0.3)
        for index, (x0, _, x1, _) in enumerate(stripes):
            yc = finger * (0.25 if index % 2 == 0 else 0.75)
            rect(self.cell, METAL1, x0 - 0.025, yc - 0.145, x1 + 0.025, yc + 0.145)
            via(self.cell, 1, (x0 + x1) / 2, yc)
        for y0, y1 in (self.source, self.drain):
            rect(self.cell, METAL2, stripes[0][0] - 0.1, y0, stripes[-1][2] + 0.1, y1)
        self.span = (stripes[0][0] - 0.1, stripes[-1][2] + 0.1)

    def strap(self, terminal):
        return {"d": self.drain, "g": self.gate, "s": self.source}[terminal]


# ==============================================================================
# Substrate ring
# ==============================================================================
def ptap_ring(kit, cell, x0, y0, x1, y1, width=0.78):
    """ptap1 strips round the box, joined on Metal1. Returns the ring's
    outer box."""
    x0, y0, x1, y1 = snap(x0 - width), snap(y0 - width), snap(x1 + width), snap(y1 + width)
    span = snap(x1 - x0)
    side = snap(y1 - y0 - 2 * width - 0.8)
    level = kit.device("ptap1", w=f"{span:g}u", l=f"{width:g}u")
    upright = kit.device("ptap1", w=f"{width:g}u", l=f"{side:g}u")
    place(cell, level, x0, y0)
    place(cell, level, x0, y1 - width)
    place(cell, upright, x0, y0 + width + 0.4)
    place(cell, upright, x1 - width, y0 + width + 0.4)

    # Metal1 ring over the strips
    edge = 0.16
    rect(cell, METAL1, x0 + edge, y0 + 0.14, x1 - edge, y0 + width - 0.14)
    rect(cell, METAL1, x0 + edge, y1 - width + 0.14, x1 - edge, y1 - 0.14)
    rect(cell, METAL1, x0 + 0.14, y0 + edge, x0 + width - 0.14, y1 - edge)
    rect(cell, METAL1, x1 - width + 0.14, y0 + edge, x1 - 0.14, y1 - edge)
    return x0, y0, x1, y1


def tap_strips(kit, cell, ring, ys, width=0.78):
    """ptap1 strips across the ring, from side to side, at each y."""
    strip = kit.device("ptap1", w=f"{snap(ring[2] - ring[0] - 2 * width - 0.8):g}u", l=f"{width:g}u")
    for y in ys:
        place(cell, strip, ring[0] + width + 0.4, y)
        rect(cell, METAL1, ring[0] + 0.14, y + 0.14, ring[2] - 0.14, y + width - 0.14)


# ==============================================================================
# mt_negr: crossed pair, common centroid, with degeneration
# ==============================================================================
def draw_negr(kit, schematic):
    ports, devices = read_subckt(schematic, "mt_negr")
    mos = [device for device in devices if device["model"] == "sg13_lv_nmos"]
    resistor = next(device for device in devices if device["model"] == "rppd")
    if len(mos) != 2:
        raise SystemExit("layout: mt_negr needs exactly two sg13_lv_nmos devices")
    first, second = mos
    ground = first["nodes"][3]

    # Each device is split in two halves, placed as a cross quad: the
    # first device top left and bottom right, the second the other way.
    width = value_um(first["params"]["w"])
    length = value_um(first["params"]["l"])
    fingers = int(first["params"]["ng"])
    unit = Mos(kit, width / 2, length, fingers // 2)
    dummy = Mos(kit, 2 * width / fingers, length, 2, tied=True)

    terminals = {}
    for device in mos:
        drain, gate, source, _ = device["nodes"]
        terminals[device["name"]] = {"d": drain, "g": gate, "s": source}
    tank = [first["nodes"][0], second["nodes"][0]]
    tails = [first["nodes"][2], second["nodes"][2]]
    mirror = {tank[0]: tank[1], tank[1]: tank[0], tails[0]: tails[1], tails[1]: tails[0]}

    top = gdstk.Cell("mt_negr")
    centre_gap = 1.6
    row_gap = 0.8
    column = -centre_gap / 2 - unit.width
    dummy_x = column - 0.3 - dummy.width
    rows = [(first["name"], row_gap / 2, False), (second["name"], -row_gap / 2, True)]

    # Trunks of the left column, outer to inner. The right column is the
    # mirror image, which swaps the two tank nets and the two tails.
    order = [tails[0], tank[0], tank[1], tails[1]]
    trunk_x = {net: snap(column + unit.width * (k + 0.5) / 4) for k, net in enumerate(order)}

    def strap_y(name, terminal):
        y0, y1 = unit.strap(terminal)
        row = next(row for row in rows if row[0] == name)
        return row[1] - (y0 + y1) / 2 if row[2] else row[1] + (y0 + y1) / 2

    # Links above the array (tank) and below it (tails)
    device_top = row_gap / 2 + unit.gate[1]
    link_pitch = LINK + 0.3
    tank_link = {tank[0]: snap(device_top + 0.6 + LINK / 2), tank[1]: snap(device_top + 0.6 + LINK / 2 + link_pitch)}
    tail_link = {tails[0]: -tank_link[tank[0]] - 0.4, tails[1]: -tank_link[tank[1]] - 0.4}
    tank_end = max(tank_link.values()) + LINK / 2
    tail_end = min(tail_link.values()) - LINK / 2

    for side in (1, -1):
        flip = side < 0

        def sx(x):
            return x if side > 0 else -x

        # Devices and dummies
        for name, y, flip_y in rows:
            place(top, unit.cell, sx(column), y, flip_x=flip, flip_y=flip_y)
            place(top, dummy.cell, sx(dummy_x), y, flip_x=flip, flip_y=flip_y)

        # Trunks and their drops onto the straps
        for net, x in trunk_x.items():
            ys = [strap_y(name, terminal) for name, _, _ in rows
                  for terminal, node in terminals[name].items() if node == net]
            if net in tank:
                low, high = -row_gap / 2 - unit.gate[1], tank_end
            else:
                low, high = tail_end, max(ys) + 0.3
            rect(top, METAL3, sx(x - TRUNK / 2), low, sx(x + TRUNK / 2), high)
            for y in ys:
                via(top, 2, sx(x), y)

    # Links on Metal4, each to its own trunks
    link_x = {}
    for net, y in list(tank_link.items()) + list(tail_link.items()):
        xs = [trunk_x[net], -trunk_x[mirror[net]]]
        link_x[net] = xs
        for x in xs:
            via(top, 3, x, y)

    # Degeneration resistor, turned a quarter so its ends face the tails
    res = kit.device("rppd", w=f"{value_um(resistor['params']['w']):g}u",
                     l=f"{value_um(resistor['params']['l']):g}u", b=int(resistor["params"].get("b", 0)))
    body = boxes(res, POLYRES)[0]
    yr = (tail_link[tails[0]] + tail_link[tails[1]]) / 2
    rx = (body[1] + body[3]) / 2
    ry = yr - (body[0] + body[2]) / 2
    place(top, res, rx, ry, turn=1)
    left, right = sorted(transform(box, rx, ry, turn=1) for box in boxes(res, METAL1))
    stack(top, (left[0] + left[2]) / 2, tail_link[tails[0]], 1, 4)
    stack(top, (right[0] + right[2]) / 2, tail_link[tails[1]], 1, 4)

    # Substrate ring and dummy ties
    content = top.bounding_box()
    ring = ptap_ring(kit, top, content[0][0] - 0.6, content[0][1] - 0.6,
                     content[1][0] + 0.6, content[1][1] + 0.6)
    for _, y, flip_y in rows:
        _, y0, x1, y1 = transform(dummy.tie, dummy_x, y, flip_y=flip_y)
        rect(top, METAL1, ring[0] + 0.5, y0, x1, y1)
        rect(top, METAL1, -x1, y0, ring[2] - 0.5, y1)

    # Links out to the cell edge: the first of each pair leaves on the
    # left, the second on the right, so tp and tn see the same metal.
    for net, y in list(tank_link.items()) + list(tail_link.items()):
        x0, x1 = min(link_x[net]), max(link_x[net])
        left = net in (tank[0], tails[0])
        x0, x1 = (ring[0], x1 + 0.3) if left else (x0 - 0.3, ring[2])
        rect(top, METAL4, x0, y - LINK / 2, x1, y + LINK / 2)
        edge = x0 if left else x1 - 1.0
        port(top, net, METAL4, edge, y - LINK / 2, edge + 1.0, y + LINK / 2)

    port(top, ground, METAL1, ring[0] + 0.14, ring[1] + 1.0, ring[0] + 0.64, ring[3] - 1.0)
    missing = set(ports) - set(tank) - set(tails) - {ground}
    if missing:
        raise SystemExit(f"layout: mt_negr ports not drawn: {sorted(missing)}")
    return top


# ==============================================================================
# Logic rows: wired devices, channels and trunks
# ==============================================================================
TRACK_PITCH = 0.50
TRACK_WIDTH = 0.29
STUB_WIDTH  = 0.29
DEVICE_GAP  = 0.30
PTAP_HEIGHT = 0.78
NTAP_HEIGHT = 1.00


class Wired:
    """A MOS PCell ready for a channel above it. The gate is strapped in
    poly below the fingers and led on Metal1 to a column right of the
    device, the sources are joined on a Metal1 bar above the fingers and
    the drains on Metal2 across them. Each terminal ends in a Metal2 pad;
    a lifted unit carries every pad on up to Metal4."""

    def __init__(self, kit, kind, w, l, ng, lifted=False):
        device = kit.device(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.cell = gdstk.Cell(device.name + ("_lifted" if lifted else "_wired"))
        self.cell.add(gdstk.Reference(device))
        self.kind = kind
        stripes = sorted(set(boxes(device, METAL1)))
        gates = sorted(set(boxes(device, GATPOLY)))
        xs = [(box[0] + box[2]) / 2 for box in stripes]
        gx = [(box[0] + box[2]) / 2 for box in gates]
        bottom = min(box[1] for box in stripes)
        top = max(box[3] for box in stripes)
        middle = snap((bottom + top) / 2)
        poly_low = min(box[1] for box in gates)

        # Gate strap below the fingers, out to its column
        yg = snap(bottom - 0.40)
        xg = snap(xs[-1] + 0.51)
        rect(self.cell, GATPOLY, min(gates[0][0], gx[0] - 0.15), bottom - 0.55,
             max(gates[-1][2], gx[-1] + 0.15), poly_low)
        for x in gx:
            rect(self.cell, CONT, x - CONT_SIZE / 2, yg - CONT_SIZE / 2, x + CONT_SIZE / 2, yg + CONT_SIZE / 2)
        rect(self.cell, METAL1, gx[0] - 0.13, yg - 0.13, xg + 0.145, yg + 0.13)

        # Sources on a bar above
        sources, drains = stripes[0::2], stripes[1::2]
        ys = snap(top + 0.35)
        rect(self.cell, METAL1, xs[0] - 0.145, ys - 0.13, max(sources[-1][2], xs[0] + 0.145), ys + 0.13)
        for x0, _, x1, _ in sources:
            rect(self.cell, METAL1, x0, top - 0.05, x1, ys)

        # Drains across the fingers
        xd = [(box[0] + box[2]) / 2 for box in drains]
        for x in xd:
            rect(self.cell, METAL1, x - 0.145, middle - 0.17, x + 0.145, middle + 0.17)
            via(self.cell, 1, x, middle)
        rect(self.cell, METAL2, xd[0] - 0.145, middle - 0.145, xd[-1] + 0.145, middle + 0.145)

        self.pins = {"g": (xg, yg), "s": (snap(xs[0]), ys), "d": (snap(xd[0]), middle)}
        for terminal, (x, y) in self.pins.items():
            if terminal != "d":
                via(self.cell, 1, x, y)
            pad(self.cell, METAL2, x, y)
            if lifted:
                via(self.cell, 2, x, y)
                pad(self.cell, METAL3, x, y)
                via(self.cell, 3, x, y)
                pad(self.cell, METAL4, x, y)
        self.left = min(0.0, snap(xs[0] - 0.145))
        self.right = snap(xg + 0.145)
        self.low = snap(yg - PAD_LENGTH / 2)
        self.high = snap(ys + PAD_LENGTH / 2)
        self.wells = boxes(device, NWELL)


class Rows:
    """Rows of wired devices in pairs, each pair facing one channel of
    Metal3 tracks. Pins of the lower row rise to their track on Metal2, pins
    of the upper row drop on Metal4. Nets that leave a channel do so on
    Metal4 trunks at given columns or at the block's edges."""

    def __init__(self, kit, ground, supply):
        self.kit = kit
        self.ground = ground
        self.supply = supply
        self.units = {}

    def unit(self, device, lifted=False):
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[device["model"]]
        w, l = value_um(device["params"]["w"]), value_um(device["params"]["l"])
        ng = int(device["params"].get("ng", 1))
        key = (kind, w, l, ng, lifted)
        if key not in self.units:
            self.units[key] = Wired(self.kit, kind, w, l, ng, lifted)
        return self.units[key]

    def pack(self, groups, start, direction, flip=False):
        """Places groups of (lower devices, upper devices) side by side from
        start, rightward (direction 1) or leftward (-1). The lower and upper
        devices of a group start at the same column."""
        lower, upper = [], []
        edge = [start, start]
        for group in groups:
            begin = max(edge) if direction > 0 else min(edge)
            for row, (devices, placed) in enumerate(zip(group, (lower, upper))):
                x = begin
                for device in devices:
                    unit = self.unit(device)
                    width = unit.right - unit.left
                    if direction > 0:
                        origin = x + width if flip else x - unit.left
                        x += width + DEVICE_GAP
                    else:
                        origin = x if flip else x - unit.right
                        x -= width + DEVICE_GAP
                    placed.append((device, snap(origin), flip))
                edge[row] = x if devices else begin
        return lower, upper

    def draw(self, cell, pairs, trunks, y0, partner=None):
        """Draws the pairs upward from y0. trunks maps nets to a column, or
        to "left" or "right" for a column at that edge. Returns the trunks
        drawn as net: (x, low, high), the strips as (kind, y0, y1) and the
        extent of the block."""
        partner = partner or {}
        extents = []
        for pair in pairs:
            for row, lifted in ((pair[0], False), (pair[1], True)):
                for device, x, flip in row:
                    unit = self.unit(device, lifted)
                    extents += [x - unit.right, x - unit.left] if flip else [x + unit.left, x + unit.right]
        xmin, xmax = min(extents), max(extents)
        edges = {"left": [], "right": []}
        for net, where in trunks.items():
            if where in edges:
                edges[where].append(net)
        column = dict((net, x) for net, x in trunks.items() if net not in edges["left"] + edges["right"])
        for k, net in enumerate(edges["left"]):
            column[net] = snap(xmin - 0.6 - TRACK_WIDTH / 2 - k * TRACK_PITCH)
        for k, net in enumerate(edges["right"]):
            column[net] = snap(xmax + 0.6 + TRACK_WIDTH / 2 + k * TRACK_PITCH)
        x0 = min([xmin] + list(column.values())) - 0.6
        x1 = max([xmax] + list(column.values())) + 0.6

        # Pins of each channel, y still from their row's base
        channels = []
        for lower, upper in pairs:
            pins = []
            for side, row in ((0, lower), (1, upper)):
                for device, x, flip in row:
                    unit = self.unit(device, side == 1)
                    nodes = dict(zip("dgs", device["nodes"][:3]))
                    body = device["nodes"][3]
                    if body != (self.ground if unit.kind == "nmos" else self.supply):
                        raise SystemExit(f"layout: {device['name']} has its body on {body}")
                    for terminal, (px, py) in unit.pins.items():
                        pins.append((nodes[terminal], snap(x - px if flip else x + px), py, side))
            channels.append(pins)
        seen = {}
        for index, pins in enumerate(channels):
            for net, *_ in pins:
                seen.setdefault(net, set()).add(index)
        for net, where in seen.items():
            if len(where) > 1 and net not in column:
                raise SystemExit(f"layout: net {net} spans channels with no trunk")

        # Tracks by the left edge rule, a net and its partner together
        layouts = []
        for pins in channels:
            span = {}
            for net, x, _, _ in pins:
                span.setdefault(net, []).append(x)
            for net in span:
                if net in column:
                    span[net].append(column[net])
            tracks, track_of = [], {}
            for net in sorted(span, key=lambda name: (min(span[name]), name)):
                if net in track_of:
                    continue
                group = [net] + ([partner[net]] if partner.get(net) in span and partner[net] not in track_of else [])
                wanted = [(min(span[n]) - TRACK_WIDTH / 2 - max(0.0, 0.25 - (max(span[n]) - min(span[n])) / 2),
                           max(span[n]) + TRACK_WIDTH / 2 + max(0.0, 0.25 - (max(span[n]) - min(span[n])) / 2))
                          for n in group]
                if len(wanted) == 2 and not (wanted[0][0] > wanted[1][1] + 0.21 or wanted[1][0] > wanted[0][1] + 0.21):
                    group, wanted = group[:1], wanted[:1]
                for index, used in enumerate(tracks + [[]]):
                    if all(a > d + 0.21 or c > b + 0.21 for a, b in wanted for c, d in used):
                        break
                if index == len(tracks):
                    tracks.append([])
                tracks[index] += wanted
                for name in group:
                    track_of[name] = index
            layouts.append((span, track_of, len(tracks)))

        # Stack the pairs
        strips = []
        trunk_y = {}
        y = y0
        previous = None
        for (lower, upper), pins, (span, track_of, count) in zip(pairs, channels, layouts):
            kinds = [self.unit(row[0][0]).kind for row in (lower, upper)]
            if previous != kinds[0]:
                if previous is not None:
                    y += 0.6
                height = PTAP_HEIGHT if kinds[0] == "nmos" else NTAP_HEIGHT
                strips.append((kinds[0], y, y + height))
                y += height
            units = [[self.unit(device, side == 1) for device, _, _ in row] for side, row in enumerate((lower, upper))]
            base = snap(y + 0.4 - min(unit.low for unit in units[0]))
            channel = snap(base + max(unit.high for unit in units[0]) + 0.3)
            track_y = [snap(channel + TRACK_WIDTH / 2 + k * TRACK_PITCH) for k in range(count)]
            roof = snap(channel + TRACK_WIDTH + (count - 1) * TRACK_PITCH + 0.3)
            head = snap(roof + max(unit.high for unit in units[1]))
            y = snap(head - min(unit.low for unit in units[1]) + 0.4)

            for side, row, row_base in ((0, lower, base), (1, upper, head)):
                for device, x, flip in row:
                    unit = self.unit(device, side == 1)
                    place(cell, unit.cell, x, row_base, flip_x=flip, flip_y=side == 1)
                if kinds[side] == "pmos":
                    wells = [transform(box, x, row_base, flip_x=flip, flip_y=side == 1)
                             for device, x, flip in row for box in self.unit(device, side == 1).wells]
                    if side == 1:
                        low, high = min(box[1] for box in wells), y + NTAP_HEIGHT + 0.24
                    else:
                        low, high = strips[-1][1] - 0.24, max(box[3] for box in wells)
                    rect(cell, NWELL, x0 - 0.24, low, x1 + 0.24, high)

            for net, x, py, side in pins:
                yt = track_y[track_of[net]]
                if side == 0:
                    yp = base + py
                    rect(cell, METAL2, x - STUB_WIDTH / 2, yp, x + STUB_WIDTH / 2, yt)
                    pad(cell, METAL2, x, yt)
                    via(cell, 2, x, yt)
                else:
                    yp = head - py
                    rect(cell, METAL4, x - STUB_WIDTH / 2, yt, x + STUB_WIDTH / 2, yp)
                    pad(cell, METAL4, x, yt)
                    via(cell, 3, x, yt)
            for net, xs in span.items():
                yt = track_y[track_of[net]]
                reach = max(0.0, 0.25 - (max(xs) - min(xs)) / 2)
                rect(cell, METAL3, min(xs) - TRACK_WIDTH / 2 - reach, yt - TRACK_WIDTH / 2,
                     max(xs) + TRACK_WIDTH / 2 + reach, yt + TRACK_WIDTH / 2)
                if net in column:
                    via(cell, 3, column[net], yt)
                    trunk_y.setdefault(net, []).append(yt)

            kind = kinds[1]
            height = PTAP_HEIGHT if kind == "nmos" else NTAP_HEIGHT
            strips.append((kind, y, y + height))
            y += height
            previous = kind

        # Strips across the block, each tied to its trunk
        for kind, s0, s1 in strips:
            tap = "ptap1" if kind == "nmos" else "ntap1"
            place(cell, self.kit.device(tap, w=f"{snap(x1 - x0):g}u", l=f"{snap(s1 - s0):g}u"), x0, s0)
            rect(cell, METAL1, x0 + 0.14, s0 + 0.14, x1 - 0.14, s1 - 0.14)
            net = self.ground if kind == "nmos" else self.supply
            if net in column:
                stack(cell, column[net], (s0 + s1) / 2, 1, 4)
                trunk_y.setdefault(net, []).append((s0 + s1) / 2)

        drawn = {}
        for net, ys in trunk_y.items():
            x = column[net]
            low, high = min(ys), max(ys)
            rect(cell, METAL4, x - TRACK_WIDTH / 2, low - 0.2, x + TRACK_WIDTH / 2, high + 0.2)
            drawn[net] = (x, low - 0.2, high + 0.2)
        return drawn, strips, (x0, y0, x1, y)


# ==============================================================================
# mt_varbank: mirrored varactor halves, thermometer decoder below
# ==============================================================================
SLOT_FINGERS = 8
SLOT_PITCH   = 5.6
STRAP_LIFT   = 0.33     # strap centre above the finger tops, for M1.b to the stripes
COMB         = (-0.69, -0.45)
CODE_PITCH   = 0.86
CODE_WIDTH   = 0.62


class Slot:
    """Varactors of one slot, drawn as the lower row of a pair: fingers up
    to the gate strap that the pair shares, source and drain joined on a
    Metal1 comb below."""

    def __init__(self, kit, counts, finger_w, finger_l):
        self.cell = gdstk.Cell("slot_" + "_".join(str(ng) for ng in counts))
        self.drops = []
        self.fingers = []
        x = 0.0
        for ng in counts:
            device = kit.device("nmos", w=f"{snap(finger_w * ng):g}u", l=f"{finger_l:g}u", ng=ng)
            place(self.cell, device, x, 0)
            stripes = [transform(box, x, 0) for box in sorted(set(boxes(device, METAL1)))]
            for x0, _, x1, _ in stripes:
                rect(self.cell, METAL1, x0, COMB[1], x1, 0.05)
            rect(self.cell, METAL1, stripes[0][0], COMB[0], stripes[-1][2], COMB[1])
            self.drops.append(snap((stripes[0][0] + stripes[-1][2]) / 2))
            self.fingers += [snap(x + (box[0] + box[2]) / 2) for box in sorted(set(boxes(device, GATPOLY)))]
            x = snap(x + max(box[2] for box in boxes(device, ACTIV)) + 0.21)
        self.width = snap(x - 0.21)
        if self.width > SLOT_PITCH - 0.21:
            raise SystemExit(f"layout: varactor slot {counts} is wider than its pitch")


def slot_contents(counts):
    """Splits each code net's fingers into whole slots, and packs what is
    left over into shared slots."""
    whole, rest = [], []
    for net, ng in counts:
        whole += [[(net, SLOT_FINGERS)]] * (ng // SLOT_FINGERS)
        if ng % SLOT_FINGERS:
            rest.append((net, ng % SLOT_FINGERS))
    shared = []
    for net, ng in sorted(rest, key=lambda item: -item[1]):
        width = ng * 0.58 + 0.3
        for contents in shared:
            if sum(n * 0.58 + 0.51 for _, n in contents) + width <= SLOT_PITCH - 0.21:
                contents.append((net, ng))
                break
        else:
            shared.append([(net, ng)])
    return whole, shared


def draw_varbank(kit, schematic):
    ports, devices = read_subckt(schematic, "mt_varbank")
    mos = [d for d in devices if d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos")]
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    foreign = [d["name"] for d in devices if d not in mos + caps]
    if foreign:
        raise SystemExit(f"layout: mt_varbank has devices of other kinds: {foreign}")
    tank = [net for net in ports if any(d["model"] == "sg13_lv_nmos" and d["nodes"][1] == net
                                        and d["nodes"][0] == d["nodes"][2] for d in mos)]
    if len(tank) != 2:
        raise SystemExit("layout: mt_varbank needs varactors on exactly two tank nodes")
    varactors = [d for d in mos if d["nodes"][1] in tank]
    logic = [d for d in mos if d not in varactors]
    ground = varactors[0]["nodes"][3]
    supply = next(d["nodes"][3] for d in logic if d["model"] == "sg13_lv_pmos")

    # Fingers on each tank node, by code net
    finger = {(round(value_um(d["params"]["w"]) / int(d["params"].get("ng", 1)), 3), value_um(d["params"]["l"]))
              for d in varactors}
    if len(finger) != 1:
        raise SystemExit(f"layout: mt_varbank varactors differ in finger size: {sorted(finger)}")
    finger_w, finger_l = finger.pop()
    strap = snap(finger_w + STRAP_LIFT)
    sides = []
    for gate in tank:
        counts = {}
        for d in varactors:
            if d["nodes"][1] == gate:
                if d["nodes"][0] != d["nodes"][2]:
                    raise SystemExit(f"layout: varactor {d['name']} has source and drain apart")
                counts[d["nodes"][0]] = counts.get(d["nodes"][0], 0) + int(d["params"].get("ng", 1))
        sides.append(counts)
    if sides[0] != sides[1]:
        raise SystemExit("layout: mt_varbank sides differ, so they cannot be drawn as mirror images")
    codes = list(sides[0])

    # Slots of one half on a grid of point-symmetric pairs of places. Single
    # slots take the central pairs, and each net of two slots or more takes
    # pairs of its own, nearest the centre first in code order.
    whole, shared = slot_contents(list(sides[0].items()))
    columns = 4
    slots = len(whole) + len(shared)
    rows = 2 * math.ceil(slots / (2 * columns))
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    order = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda cell: (abs(cell[0] - middle[0]) + abs(cell[1] - middle[1]), cell))
    pairs = []
    for cell in order:
        if all(cell not in pair for pair in pairs):
            pairs.append((cell, (rows - 1 - cell[0], columns - 1 - cell[1])))
    singles = [contents for contents in whole if whole.count(contents) == 1] + shared
    doubles = [contents for contents in whole if whole.count(contents) > 1]
    grid = {}
    for pair, contents in zip(pairs, [singles[k:k + 2] for k in range(0, len(singles), 2)]):
        grid.update(zip(pair, contents))
    free = [pair for pair in pairs if pair[0] not in grid and pair[1] not in grid]
    for pair, first, second in zip(free, doubles[0::2], doubles[1::2]):
        grid[pair[0]], grid[pair[1]] = first, second
    if len(grid) != slots:
        raise SystemExit("layout: mt_varbank slots do not fit the grid")
    units = {}
    for contents in grid.values():
        key = tuple(ng for _, ng in contents)
        if key not in units:
            units[key] = Slot(kit, key, finger_w, finger_l)

    # Code trunks in the gap between the halves
    decoded = [net for net in codes if any(net in d["nodes"][:3] for d in logic)]
    inputs = [net for net in ports if net not in codes and net not in (ground, supply)
              and any(net in d["nodes"][:3] for d in logic)]
    trunk_nets = [net for net in codes if net not in decoded] + decoded + inputs
    gap = snap(len(trunk_nets) * TRACK_PITCH + 1.2)
    trunk_x = {net: snap((k - (len(trunk_nets) - 1) / 2) * TRACK_PITCH) for k, net in enumerate(trunk_nets)}

    top = gdstk.Cell("mt_varbank")

    # Decoder rows, half either side of the gap
    engine = Rows(kit, ground, supply)
    groups = {}
    for d in logic:
        key = re.sub(r"[np]\d*$", "", d["name"])
        groups.setdefault(key, ([], []))[0 if d["model"] == "sg13_lv_nmos" else 1].append(d)
    groups = list(groups.values())

    def width(group):
        return max(sum(engine.unit(d).right - engine.unit(d).left + DEVICE_GAP for d in row) for row in group)

    total = sum(width(group) for group in groups)
    split, run = 0, 0.0
    while split < len(groups) and run < total / 2:
        run += width(groups[split])
        split += 1
    left = engine.pack(groups[:split], -gap / 2, -1)
    right = engine.pack(groups[split:], gap / 2, 1)
    decoder_trunks = {net: trunk_x[net] for net in decoded + inputs}
    decoder_trunks[ground] = "left"
    decoder_trunks[supply] = "right"
    drawn, strips, (_, dy0, _, dy1) = engine.draw(top, [(left[0] + right[0], left[1] + right[1])],
                                                   decoder_trunks, 0.0)

    # Pairs of slot rows, tp on the left and the mirror image on the right,
    # with a band of code lines and a substrate strip between pairs
    half = snap(gap / 2 + 0.6)
    row_nets = {}
    for (r, c) in sorted(grid):
        for net, _ in grid[(r, c)]:
            row_nets.setdefault(r, [])
            if net not in row_nets[r]:
                row_nets[r].append(net)
    line_y = {}
    strap_y = []
    drops = []
    fingers = []
    band_strips = []
    y = snap(dy1 + 1.0)
    for k in range(rows // 2):
        lower, upper = 2 * k, 2 * k + 1
        band_strips.append(y)
        count = len(row_nets[lower])
        floor = y + PTAP_HEIGHT + 0.45 + CODE_WIDTH / 2
        base = snap(floor + (count - 1) * CODE_PITCH + 0.40 - COMB[0])
        for index, net in enumerate(row_nets[lower]):
            line_y[(lower, net)] = snap(floor + index * CODE_PITCH)
        for index, net in enumerate(row_nets[upper]):
            line_y[(upper, net)] = snap(base + 2 * strap - COMB[0] + 0.40 + index * CODE_PITCH)
        strap_y.append(snap(base + strap))
        pair_fingers = []
        for row, flip_y in ((lower, False), (upper, True)):
            for column in range(columns):
                contents = grid.get((row, column))
                if contents is None:
                    continue
                unit = units[tuple(ng for _, ng in contents)]
                x = snap(half + column * SLOT_PITCH)
                yb = base + 2 * strap if flip_y else base
                for sign in (-1, 1):
                    place(top, unit.cell, sign * x, yb, flip_x=sign < 0, flip_y=flip_y)
                    for (net, _), dx in zip(contents, unit.drops):
                        edge = yb - COMB[1] if flip_y else yb + COMB[1]
                        drops.append((net, snap(sign * (x + dx)), line_y[(row, net)], edge))
                    pair_fingers += [snap(sign * (x + fx)) for fx in unit.fingers]
        fingers.append(pair_fingers)
        y = snap(max(line_y[(upper, net)] for net in row_nets[upper]) + CODE_WIDTH / 2 + 0.45)
    band_strips.append(y)

    # Drops from the combs and the code lines across both halves. A code
    # line also carries the differential current from a tp slot to its
    # mirror image, so the drops are wide, the vias paired, and each Metal2
    # line is doubled on Metal3.
    for net, x, yl, edge in drops:
        reach = CODE_WIDTH / 2 if yl < edge else -CODE_WIDTH / 2
        rect(top, METAL1, x - CODE_WIDTH / 2, yl - reach, x + CODE_WIDTH / 2, edge)
        for dx in (-0.205, 0.205):
            via(top, 1, x + dx, yl)
            via(top, 2, x + dx, yl)
    for (row, net), yl in line_y.items():
        xs = [x for n, x, ly, _ in drops if n == net and ly == yl]
        for layer in (METAL2, METAL3):
            rect(top, layer, min(xs) - 0.31, yl - CODE_WIDTH / 2, max(xs) + 0.31, yl + CODE_WIDTH / 2)
        via(top, 3, trunk_x[net], yl)

    # Gate straps shared by each pair of rows, a stack per slot column up
    # to TopMetal1, which runs over the strap out to the spine
    outer = snap(half + columns * SLOT_PITCH)
    spine_half = 1.0
    spine = snap(outer + 1.2 + spine_half)
    for ys, pair_fingers in zip(strap_y, fingers):
        for sign in (-1, 1):
            own = sorted(fx for fx in set(pair_fingers) if fx * sign > 0)
            contacts = []
            for fx in own:
                if all(abs(fx - other) >= CONT_SIZE + 0.18 for other in contacts):
                    contacts.append(fx)
            rect(top, GATPOLY, own[0] - 0.15, ys - 0.15, own[-1] + 0.15, ys + 0.15)
            rect(top, METAL1, own[0] - 0.13, ys - 0.08, own[-1] + 0.13, ys + 0.08)
            for fx in contacts:
                rect(top, CONT, fx - CONT_SIZE / 2, ys - CONT_SIZE / 2, fx + CONT_SIZE / 2, ys + CONT_SIZE / 2)
            for column in range(columns):
                xc = sign * (half + column * SLOT_PITCH + SLOT_PITCH / 2 - 0.3)
                rect(top, METAL1, xc - 0.25, ys - 0.145, xc + 0.25, ys + 0.145)
                via(top, 1, xc, ys)
                for level in (2, 3, 4):
                    pad(top, METALS[level - 1], xc, ys, vertical=False)
                    via(top, level, xc, ys)
                rect(top, METAL5, xc - 0.31, ys - 0.31, xc + 0.31, ys + 0.31)
                rect(top, TOPVIA1, xc - 0.21, ys - 0.21, xc + 0.21, ys + 0.21)
            inner = sign * (half + SLOT_PITCH / 2 - 0.3 - 0.82)
            rect(top, TOPMET1, inner, ys - 0.82, sign * spine, ys + 0.82)

    # Spines, with the fixed capacitor's top plate merged into each
    mid = (min(strap_y) + max(strap_y)) / 2
    plates = []
    for cap in caps:
        plate, bottom = cap["nodes"][:2]
        if plate not in tank or bottom != ground:
            raise SystemExit(f"layout: {cap['name']} must sit between a tank node and {ground}")
        sign = -1 if plate == tank[0] else 1
        mim = kit.device("cmim", w=f"{value_um(cap['params']['w']):g}u", l=f"{value_um(cap['params']['l']):g}u")
        mx0, my0, mx1, my1 = boxes(mim, METAL5)[0]
        tx0, _, tx1, _ = boxes(mim, TOPMET1)[0]
        inner = spine - spine_half + 0.6
        x = snap(-inner - tx1 if sign < 0 else inner - tx0)
        ym = snap(mid - (my0 + my1) / 2)
        place(top, mim, x, ym)
        plates.append((sign, x + mx0, ym + my0, x + mx1, ym + my1))
    for sign in (-1, 1):
        rect(top, TOPMET1, sign * (spine - spine_half), min(strap_y) - 0.82, sign * (spine + spine_half),
             max(strap_y) + 0.82)

    # Trunks of the code nets, ports at their foot
    foot = snap(dy0 - 1.6)
    for net, x in trunk_x.items():
        ys = [yl for (row, n), yl in line_y.items() if n == net]
        high = max(ys + [drawn[net][2] if net in drawn else foot])
        low = foot if net in ports else drawn[net][1]
        rect(top, METAL4, x - TRACK_WIDTH / 2, low, x + TRACK_WIDTH / 2, high + 0.2)
        if net in ports:
            port(top, net, METAL4, x - TRACK_WIDTH / 2, foot, x + TRACK_WIDTH / 2, foot + 0.6)
    sx = drawn[supply][0]
    rect(top, METAL4, sx - TRACK_WIDTH / 2, foot, sx + TRACK_WIDTH / 2, drawn[supply][1])
    port(top, supply, METAL4, sx - TRACK_WIDTH / 2, foot, sx + TRACK_WIDTH / 2, foot + 0.6)

    # Ring, with the decoder's substrate strips and the bands' strips tied to it
    (bx0, _), (bx1, by1) = top.bounding_box()
    by1 = max(by1, band_strips[-1] + PTAP_HEIGHT)
    ring = ptap_ring(kit, top, bx0 - 0.6, foot - 0.6, bx1 + 0.6, by1 + 0.6)
    for kind, s0, s1 in strips:
        if kind == "nmos":
            rect(top, METAL1, ring[0] + 0.14, s0 + 0.14, ring[2] - 0.14, s1 - 0.14)
    tap_strips(kit, top, ring, band_strips)
    for sign, px0, py0, px1, py1 in plates:
        xr = ring[0] + 0.39 if sign < 0 else ring[2] - 0.39
        rect(top, METAL5, min(xr - 0.31, px0), py0, max(xr + 0.31, px1), py1)
        for k in range(int((py1 - py0 - 1.0) / 0.8)):
            stack(top, xr, py0 + 0.7 + 0.8 * k, 1, 5)

    # Ports
    for sign, net in zip((-1, 1), tank):
        high = max(strap_y) + 0.82
        port(top, net, TOPMET1, sign * spine - spine_half, high - 1.64, sign * spine + spine_half, high)
    port(top, ground, METAL1, ring[0] + 0.14, ring[1] + 1.0, ring[0] + 0.64, ring[3] - 1.0)
    missing = [net for net in ports if net not in trunk_x and net not in tank and net not in (ground, supply)]
    if missing:
        raise SystemExit(f"layout: mt_varbank ports not drawn: {missing}")
    return top


# ==============================================================================
# mt_qdac: mirror unit array, steering switches and inverters above
# ==============================================================================
MIRROR_ROWS = 16
BUS_PITCH   = 1.00
SHARED_PITCH = 0.75    # lines of a column shared by many nets
HEAD        = 0.30     # diffusion head of a narrow finger
STRAP_GAP   = 0.40     # strap centre beyond the heads it serves
BAR_GAP     = 0.35     # source bar centre beyond the heads it serves


def spread(counts, total):
    """Orders total places among nets so each net's places are spread
    evenly, the largest counts placed first."""
    places = [None] * total
    for net, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        for k in range(count):
            want = (k + 0.5) * total / count - 0.5
            free = [index for index, owner in enumerate(places) if owner is None]
            places[min(free, key=lambda index: (abs(index - want), index))] = net
    return places


def mirror_plan(units, reference, rows):
    """Columns of one half, outer to inner, and the centre column, each a
    list of nets by row (None for a spare). A net of n units puts n/2 in
    each half, whole columns first; what is left shares columns."""
    full, rest = {}, {}
    for net, count in units.items():
        if net == reference or count == 1:
            continue
        if count % 2:
            raise SystemExit(f"layout: mt_qdac mirror {net} has an odd unit count")
        if count // 2 >= rows:
            full[net] = count // 2 // rows
        if count // 2 % rows:
            rest[net] = count // 2 % rows
    order = spread(full, sum(full.values()))
    shared = []
    for net, count in sorted(rest.items(), key=lambda item: (-item[1], item[0])):
        for column in shared:
            if len(column) + count <= rows:
                column += [net] * count
                break
        else:
            shared.append([net] * count)
    half = [[net] * rows for net in order]
    for column in sorted(shared, key=len, reverse=True):
        spares = rows - len(column)
        body = spread({net: column.count(net) for net in set(column)}, len(column))
        half.append([None] * (spares // 2) + body + [None] * (spares - spares // 2))
    centre = [net for net, count in units.items() if count == 1]
    own = min(units[reference], rows - len(centre))
    above = (own + 1) // 2
    middle = [reference] * (own - above) + centre + [reference] * above
    return half, middle


def draw_qdac(kit, schematic):
    ports, devices = read_subckt(schematic, "mt_qdac")
    nmos = [d for d in devices if d["model"] == "sg13_lv_nmos"]
    pmos = [d for d in devices if d["model"] == "sg13_lv_pmos"]
    foreign = [d["name"] for d in devices if d not in nmos + pmos]
    if foreign:
        raise SystemExit(f"layout: mt_qdac has devices of other kinds: {foreign}")
    ground = nmos[0]["nodes"][3]
    supply = pmos[0]["nodes"][3]
    diodes = [d for d in nmos if d["nodes"][0] == d["nodes"][1] and d["nodes"][2] == ground]
    if len(diodes) != 1:
        raise SystemExit("layout: mt_qdac needs exactly one diode-connected reference")
    reference = diodes[0]["nodes"][0]
    mirrors = [d for d in nmos if d["nodes"][1] == reference]
    inverters = [d for d in devices if d not in mirrors and any(d["nodes"][0] == other["nodes"][0] and other is not d
                                                              and other["model"] != d["model"] for other in devices)]
    switches = [d for d in nmos if d not in mirrors + inverters]

    # Mirror units of two fingers each
    finger = {(round(value_um(d["params"]["w"]) / int(d["params"]["ng"]), 3), value_um(d["params"]["l"]))
              for d in mirrors}
    if len(finger) != 1:
        raise SystemExit(f"layout: mt_qdac mirrors differ in finger size: {sorted(finger)}")
    finger_w, finger_l = finger.pop()
    units = {}
    lone = 0
    for d in mirrors:
        ng = int(d["params"]["ng"])
        if ng % 2 and d["nodes"][0] != reference:
            raise SystemExit(f"layout: mirror {d['name']} needs an even finger count")
        lone += ng % 2
        units[d["nodes"][0]] = units.get(d["nodes"][0], 0) + ng // 2
    half, middle = mirror_plan(units, reference, MIRROR_ROWS)

    # Columns left to right: a dummy, the left half, the centre, the right
    # half as its point image, a dummy
    columns = [[None] * MIRROR_ROWS] + half + [middle] + [column[::-1] for column in half[::-1]]
    columns += [[None] * MIRROR_ROWS]
    count = len(columns)
    centre = count // 2

    # Reference units beyond the centre column take spare places in the
    # outer rows, left and right in turn, each tied to the strap beside it.
    # An odd reference finger sits alone under the bottom strap.
    extra = units[reference] - middle.count(reference)
    spares = [(j, r) for j in range(1, count - 1) for r in (0, MIRROR_ROWS - 1) if columns[j][r] is None]
    spares.sort(key=lambda place: (abs(place[0] - centre), place[0] > centre, place[1]))
    if extra > len(spares) or lone > 1:
        raise SystemExit("layout: mt_qdac reference does not fit the mirror array")
    for j, r in spares[:extra]:
        columns[j][r] = reference
    row_device = kit.device("nmos", w=f"{snap(finger_w * 2 * count):g}u", l=f"{finger_l:g}u", ng=2 * count)
    stripes = [snap((box[0] + box[2]) / 2) for box in sorted(set(boxes(row_device, METAL1)))]
    gates = sorted(set(boxes(row_device, GATPOLY)))
    pitch = stripes[2] - stripes[0]
    x_row = snap(-stripes[count])
    drain_x = [snap(x_row + stripes[2 * j + 1]) for j in range(count)]
    gate_x = [snap(x_row + (box[0] + box[2]) / 2) for box in gates]

    # Column lines, one per net of each column
    line_x = {}
    for j, column in enumerate(columns):
        nets = [net for net in dict.fromkeys(column) if net is not None and (net != reference or j == centre)]
        if j > count // 2:
            nets = nets[::-1]
        spacing = SHARED_PITCH if len(nets) > 3 else TRACK_PITCH
        for k, net in enumerate(nets):
            line_x[(j, net)] = snap(drain_x[j] + (k - (len(nets) - 1) / 2) * spacing)
    placed = sorted(line_x.values())
    if any(b - a < TRACK_PITCH - 0.001 for a, b in zip(placed, placed[1:])):
        raise SystemExit("layout: mt_qdac has too many nets in one mirror column")

    top = gdstk.Cell("mt_qdac")

    # Rows in pairs about a shared source bar, pairs joined by gate straps
    heads = []
    y = STRAP_GAP
    for r in range(MIRROR_ROWS):
        heads.append(snap(y))
        y += HEAD + (2 * BAR_GAP if r % 2 == 0 else 2 * STRAP_GAP)
    straps = [0.0] + [snap(heads[r] + HEAD + STRAP_GAP) for r in range(1, MIRROR_ROWS, 2)]
    bars = [snap(heads[r] + HEAD + BAR_GAP) for r in range(0, MIRROR_ROWS, 2)]
    for r in range(MIRROR_ROWS):
        place(top, row_device, x_row, heads[r])

    # Source bars, source stripes and the dummy and spare drains
    left_end, right_end = x_row + stripes[0] - 0.08, x_row + stripes[-1] + 0.08
    for r in range(MIRROR_ROWS):
        bar = bars[r // 2]
        above = r % 2 == 0
        y0, y1 = (heads[r] + HEAD - 0.05, bar) if above else (bar, heads[r] + 0.05)
        tied = [x_row + s for s in stripes[0::2]]
        tied += [drain_x[j] for j, column in enumerate(columns) if column[r] is None]
        for x in tied:
            rect(top, METAL1, x - 0.08, y0, x + 0.08, y1)
    for bar in bars:
        rect(top, METAL1, left_end, bar - 0.12, right_end, bar + 0.12)

    # Drains to their column lines on Metal2
    for j, column in enumerate(columns):
        for r, net in enumerate(column):
            if net is None:
                continue
            yc = heads[r] + HEAD / 2
            x = drain_x[j]
            rect(top, METAL1, x - 0.145, yc - 0.17, x + 0.145, yc + 0.17)
            if (j, net) not in line_x:
                ys = straps[0] if r == 0 else straps[-1]
                rect(top, METAL1, x - 0.145, min(yc, ys), x + 0.145, max(yc, ys))
                continue
            xl = line_x[(j, net)]
            via(top, 1, x, yc)
            grow = 0.25 if abs(x - xl) < 0.21 else 0.145
            rect(top, METAL2, min(x, xl) - grow, yc - 0.145, max(x, xl) + grow, yc + 0.145)
            via(top, 2, xl, yc)

    # Gate straps. A gate that belongs to no unit (dummy or spare) is
    # strapped apart and tied to ground instead.
    def owner(j, rows_served):
        return any(columns[j][r] is not None for r in rows_served)

    ties = []
    for level, ys in enumerate(straps):
        served = [r for r in (2 * level - 1, 2 * level) if 0 <= r < MIRROR_ROWS]
        runs = []
        for j in range(count):
            live = owner(j, served)
            if runs and runs[-1][0] == live:
                runs[-1][1].append(j)
            else:
                runs.append((live, [j]))
        live_ends = []
        for live, members in runs:
            xs = [gate_x[2 * j + k] for j in members for k in (0, 1)]
            if live:
                live_ends.append((xs[0] - 0.13, xs[-1] + 0.13))
            x0, x1 = xs[0] - 0.5, xs[-1] + 0.5
            low = heads[served[0]] + HEAD + 0.13 if served[0] % 2 else ys - 0.15
            high = heads[served[-1]] - 0.13 if served[-1] % 2 == 0 else ys + 0.15
            rect(top, GATPOLY, x0, min(low, ys - 0.15), x1, max(high, ys + 0.15))
            for x in xs:
                rect(top, CONT, x - CONT_SIZE / 2, ys - CONT_SIZE / 2, x + CONT_SIZE / 2, ys + CONT_SIZE / 2)
            rect(top, METAL1, xs[0] - 0.13, ys - 0.08, xs[-1] + 0.13, ys + 0.08)
            if not live:
                ties.append((level, xs[0] - 0.13, xs[-1] + 0.13, ys))

        # A spare splits an outer strap, so its live pieces are bridged on Metal2
        stack_x = line_x[(count // 2, reference)]
        for (_, end), (start, _) in zip(live_ends, live_ends[1:]):
            ends = []
            for x in (end - 0.2, start + 0.2):
                if abs(x - stack_x) < 0.5:
                    ends.append(stack_x)
                    continue
                rect(top, METAL1, x - 0.145, ys - 0.105, x + 0.145, ys + 0.105)
                via(top, 1, x, ys)
                ends.append(x)
            rect(top, METAL2, min(ends) - 0.145, ys - 0.145, max(ends) + 0.145, ys + 0.145)
    for ys in straps:
        x = line_x[(centre, reference)]
        rect(top, METAL1, x - 0.145, ys - 0.105, x + 0.145, ys + 0.105)
        via(top, 1, x, ys)
        rect(top, METAL2, x - 0.25, ys - 0.145, x + 0.25, ys + 0.145)
        via(top, 2, x, ys)
    array_top = straps[-1] + 0.5
    array_bottom = straps[0] - 0.5

    # The odd reference finger, gate up into the bottom strap, drain tied
    # to it, source down to the ring
    lone_source = None
    if lone:
        single = kit.device("nmos", w=f"{finger_w:g}u", l=f"{finger_l:g}u", ng=1)
        ends = sorted(set(boxes(single, METAL1)))
        poly = boxes(single, GATPOLY)[0]
        xs = snap(drain_x[centre] + pitch / 2 - (poly[0] + poly[2]) / 2)
        ys = snap(straps[0] - 0.15 - poly[3])
        place(top, single, xs, ys)
        (sx0, sy0, sx1, _), (dx0, _, dx1, dy1) = ends
        rect(top, METAL1, xs + dx0, ys + dy1 - 0.05, xs + dx1, straps[0])
        lone_source = (xs + sx0, xs + sx1, ys + sy0)
        array_bottom = min(array_bottom, ys - 0.5)

    # Substrate strip over the array, for the top spares and the taps
    strip_y = snap(array_top + 0.6)
    strip = kit.device("ptap1", w=f"{snap(right_end - left_end + 1.0):g}u", l=f"{PTAP_HEIGHT:g}u")
    place(top, strip, left_end - 0.5, strip_y)
    rect(top, METAL1, left_end - 0.36, strip_y + 0.14, right_end + 0.36, strip_y + PTAP_HEIGHT - 0.14)
    for level, x0, x1, ys in ties:
        if level == len(straps) - 1:
            xc = (x0 + x1) / 2
            rect(top, METAL1, xc - 0.13, ys, xc + 0.13, strip_y + 0.2)

    # Buses above the strip, one per source net, in the order of the
    # switch rows' sides
    sides = {}
    for d in switches:
        sides.setdefault(d["nodes"][2], set()).add(d["nodes"][0])
    tails = sorted({net for nets in sides.values() for net in nets if net != supply},
                   key=lambda net: ports.index(net))
    if len(tails) != 2:
        raise SystemExit("layout: mt_qdac needs switches onto exactly two tails")
    side_of = {src: tails.index(next(n for n in nets if n != supply)) for src, nets in sides.items()}
    sources = sorted(side_of, key=lambda net: (-units[net], side_of[net], net))
    bus_y = {net: snap(strip_y + PTAP_HEIGHT + 0.6 + 0.145 + k * BUS_PITCH) for k, net in enumerate(sources)}
    blocks_y = snap(max(bus_y.values()) + 1.0)

    # Bits whose lines all lie in the centre columns turn into the centre gap
    # of the switch rows, just outside the columns of the gate nets, so their
    # buses stay a few microns long. The larger bits run to the cell edges.
    inner = [net for net in sources if units[net] < MIRROR_ROWS]
    outer = [net for net in sources if net not in inner]
    central = max(abs(x) for (j, n), x in line_x.items() if n in inner or n == reference)
    gate_nets = {d["nodes"][1] for d in switches} | {supply, ground}
    first = snap(max(central + 0.5, (len(gate_nets) - 1) / 2 * TRACK_PITCH + TRACK_PITCH))
    turn_x = {}
    for side in (0, 1):
        nets = [net for net in inner if side_of[net] == side]
        for k, net in enumerate(nets):
            turn_x[net] = snap((first + k * TRACK_PITCH) * (-1 if side == 0 else 1))

    # Switches and inverters: two pairs of switch rows, the source node of
    # each bit in one channel, and a pair of inverter rows above
    engine = Rows(kit, ground, supply)
    by_bit = {}
    for d in switches:
        by_bit.setdefault(d["nodes"][2], []).append(d)
    left_side = [src for src in sources if side_of[src] == 0]
    right_of = {}
    for src in left_side:
        rank = units[src]
        right_of[src] = next(net for net in sources if side_of[net] == 1 and units[net] == rank)

    def parts(src):
        tail = [d for d in by_bit[src] if d["nodes"][0] != supply]
        dump = [d for d in by_bit[src] if d["nodes"][0] == supply]
        return tail, dump

    # Rows fill from the centre gap outward: the bits that turn into the
    # gap sit next to it, smallest first, and the bits fed from the cell
    # edge sit outermost.
    ranked = sorted(left_side, key=lambda net: -units[net])
    rows_plan = [[], [], [], []]
    big, next_big, rest = ranked[0], ranked[1], ranked[2:]
    rows_plan[0] += parts(big)[0]
    rows_plan[1] += parts(big)[1]
    rows_plan[2] += parts(next_big)[0] + parts(next_big)[1]
    for index, src in enumerate(rest):
        tail, dump = parts(src)
        if index == 0:
            rows_plan[0] += tail
            rows_plan[1] += dump
        elif index == 1:
            rows_plan[2] += tail
            rows_plan[3] += dump
        else:
            rows_plan[3] = tail + dump + rows_plan[3]
    for row in rows_plan:
        row.sort(key=lambda d: (d["nodes"][2] not in turn_x, units[d["nodes"][2]]))

    def mirrored(device):
        src = device["nodes"][2]
        match = [d for d in by_bit[right_of[src]] if (d["nodes"][0] == supply) == (device["nodes"][0] == supply)]
        return match[0]

    centre_nets = []
    for src in ranked:
        for d in by_bit[src]:
            if d["nodes"][1] not in centre_nets:
                centre_nets.append(d["nodes"][1])
    centre_nets += [supply, ground]
    block_trunks = {net: snap((k - (len(centre_nets) - 1) / 2) * TRACK_PITCH) for k, net in enumerate(centre_nets)}
    block_trunks.update(turn_x)
    gap = snap(2 * max(abs(x) for x in block_trunks.values()) + 1.4)
    for net in [tails[0]] + [src for src in outer if side_of[src] == 0]:
        block_trunks[net] = "left"
    for net in [tails[1]] + [src for src in outer if side_of[src] == 1]:
        block_trunks[net] = "right"
    partner = {}
    for src in left_side:
        partner[src], partner[right_of[src]] = right_of[src], src
    partner[tails[0]], partner[tails[1]] = tails[1], tails[0]

    pairs = []
    for lower, upper in ((rows_plan[0], rows_plan[1]), (rows_plan[2], rows_plan[3])):
        left = engine.pack([(lower, upper)], -gap / 2, -1, flip=True)
        right = engine.pack([([mirrored(d) for d in lower], [mirrored(d) for d in upper])], gap / 2, 1)
        pairs.append((left[0] + right[0], left[1] + right[1]))
    inv_n = [d for d in inverters if d["model"] == "sg13_lv_nmos"]
    inv_p = [d for d in inverters if d["model"] == "sg13_lv_pmos"]
    groups = [([n], [p]) for n in inv_n for p in inv_p if n["nodes"][0] == p["nodes"][0]]
    left = engine.pack(groups[:len(groups) // 2][::-1], -gap / 2, -1, flip=True)
    right = engine.pack(groups[len(groups) // 2:], gap / 2, 1)
    pairs.append((left[0] + right[0], left[1] + right[1]))
    drawn, strips, (_, _, _, by1) = engine.draw(top, pairs, block_trunks, blocks_y, partner=partner)

    # Buses, the columns down to them, and the column lines up to them.
    # The reference line leaves at the bottom instead.
    for net in sources:
        yb = bus_y[net]
        xs = [x for (j, n), x in line_x.items() if n == net]
        xe = drawn[net][0]
        rect(top, METAL2, min(xs + [xe]) - 0.145, yb - 0.145, max(xs + [xe]) + 0.145, yb + 0.145)
        for x in xs:
            via(top, 2, x, yb)
        via(top, 2, xe, yb)
        pad(top, METAL3, xe, yb)
        via(top, 3, xe, yb)
        rect(top, METAL4, xe - TRACK_WIDTH / 2, yb - 0.2, xe + TRACK_WIDTH / 2, drawn[net][1] + 0.2)
        if net in inner and any(abs(x - xe) < 0.5 for (j, n), x in line_x.items()
                                if n != net and bus_y.get(n, yb + 1) > yb):
            raise SystemExit(f"layout: mt_qdac bus of {net} turns up across a column line")
    for (j, net), x in line_x.items():
        rows_of = [heads[r] + HEAD / 2 for r, n in enumerate(columns[j]) if n == net]
        if net == reference:
            rect(top, METAL3, x - TRACK_WIDTH / 2, array_bottom - 1.8, x + TRACK_WIDTH / 2, straps[-1] + 0.2)
        else:
            rect(top, METAL3, x - TRACK_WIDTH / 2, min(rows_of) - 0.2, x + TRACK_WIDTH / 2, bus_y[net] + 0.2)

    # Ports on the trunks at the top edge
    roof = snap(by1 + 0.6)
    for net in ports:
        if net in drawn and net not in sources:
            x, _, high = drawn[net]
            rect(top, METAL4, x - TRACK_WIDTH / 2, high, x + TRACK_WIDTH / 2, roof + 0.6)
            port(top, net, METAL4, x - TRACK_WIDTH / 2, roof, x + TRACK_WIDTH / 2, roof + 0.6)

    # Ring, strips tied to it, the bars, dummy gates and the reference port
    (cx0, _), (cx1, cy1) = top.bounding_box()
    ring = ptap_ring(kit, top, cx0 - 0.6, array_bottom - 2.4, cx1 + 0.6, cy1 + 0.6)
    for kind, s0, s1 in strips:
        if kind == "nmos":
            rect(top, METAL1, ring[0] + 0.14, s0 + 0.14, ring[2] - 0.14, s1 - 0.14)
    rect(top, METAL1, ring[0] + 0.14, strip_y + 0.14, ring[2] - 0.14, strip_y + PTAP_HEIGHT - 0.14)
    for bar in bars:
        rect(top, METAL1, ring[0] + 0.14, bar - 0.12, ring[2] - 0.14, bar + 0.12)
    for level, x0, x1, ys in ties:
        if level == len(straps) - 1:
            continue
        if x1 < 0 and level > 0:
            rect(top, METAL1, ring[0] + 0.14, ys - 0.08, x1, ys + 0.08)
        elif x0 > 0 and level > 0:
            rect(top, METAL1, x0, ys - 0.08, ring[2] - 0.14, ys + 0.08)
        else:
            xc = (x0 + x1) / 2
            rect(top, METAL1, xc - 0.13, ring[1] + 0.14, xc + 0.13, ys)
    if lone_source:
        x0, x1, y1 = lone_source
        rect(top, METAL1, x0, ring[1] + 0.14, x1, y1 + 0.05)
    x = line_x[(centre, reference)]
    port(top, reference, METAL3, x - TRACK_WIDTH / 2, array_bottom - 1.8, x + TRACK_WIDTH / 2, array_bottom - 1.2)
    port(top, ground, METAL1, ring[0] + 0.14, ring[1] + 1.0, ring[0] + 0.64, ring[3] - 1.0)
    missing = [net for net in ports if net not in drawn and net not in (reference, ground)]
    if missing:
        raise SystemExit(f"layout: mt_qdac ports not drawn: {missing}")
    return top


# ==============================================================================
# mt_inpair: cross quads side by side, buses above, bias resistors below and
# the cascode gate switches on top
# ==============================================================================
COMPANION_GAP = 0.6


def halves(device):
    """Splits a device into two halves of whole fingers (w, ng)."""
    w, ng = value_um(device["params"]["w"]), int(device["params"]["ng"])
    first = (ng + 1) // 2
    return (snap(w * first / ng), first), (snap(w * (ng - first) / ng), ng - first)


class Quad:
    """Two matched devices as a cross quad: the first device top left and
    bottom right, the second top right and bottom left, a tied dummy at the
    outer end of each row, and a Metal3 trunk in each column for every net.
    A companion pair, smaller devices with the same drains and sources and a
    gate of their own, sits on the outer side of the units with the same
    fingers, its source and drain straps joined to theirs."""

    def __init__(self, kit, cell, first, second, x, companion=None, row_gap=0.8, centre_gap=1.6):
        l = value_um(first["params"]["l"])
        big, small = halves(first)
        if halves(second) != (big, small) or value_um(second["params"]["l"]) != l:
            raise SystemExit(f"layout: {first['name']} and {second['name']} differ in size")
        units = [Mos(kit, big[0], l, big[1]), Mos(kit, small[0], l, small[1])]
        if units[0].finger < 1.6:
            raise SystemExit(f"layout: {first['name']} fingers are too short for the strapped unit")
        dummy = Mos(kit, snap(2 * big[0] / big[1]), l, 2, tied=True)

        terminals = [dict(zip("dgs", first["nodes"][:3])), dict(zip("dgs", second["nodes"][:3]))]
        swap = {}
        for t in "dgs":
            a, b = terminals[0][t], terminals[1][t]
            if swap.get(a, b) != b or swap.get(b, a) != a:
                raise SystemExit(f"layout: {first['name']} and {second['name']} are not a mirrored pair")
            swap[a], swap[b] = b, a
        order = []
        for net in [terminals[0][t] for t in "sdg"] + [terminals[1][t] for t in "gds"]:
            if net not in order:
                order.append(net)

        # Companion units, one half beside each unit
        outer, cunits, cgate = 0.0, None, None
        if companion:
            names = f"{companion[0]['name']} and {companion[1]['name']}"
            chalves = halves(companion[0])
            if halves(companion[1]) != chalves or value_um(companion[1]["params"]["l"]) != l:
                raise SystemExit(f"layout: companions {names} differ from each other or from their host")
            cunits = [Mos(kit, chalves[0][0], l, chalves[0][1]), Mos(kit, chalves[1][0], l, chalves[1][1])]
            if any(abs(unit.finger - units[0].finger) > 0.001 for unit in cunits):
                raise SystemExit(f"layout: companions {names} need the fingers of {first['name']}")
            for host, guest in zip((first, second), companion):
                if [host["nodes"][k] for k in (0, 2)] != [guest["nodes"][k] for k in (0, 2)]:
                    raise SystemExit(f"layout: {guest['name']} does not share the drain and source of {host['name']}")
            cgate = companion[0]["nodes"][1]
            if companion[1]["nodes"][1] != cgate or cgate in order:
                raise SystemExit(f"layout: companions {names} need one gate net of their own")
            outer = max(unit.width for unit in cunits) + COMPANION_GAP

        width = max(unit.width for unit in units)
        left = x + dummy.width + 0.3 + outer
        centre = left + width + centre_gap / 2
        self.trunks = {}
        narrow = min(unit.width for unit in units)
        for k, net in enumerate(order):
            xl = snap(centre - centre_gap / 2 - narrow + narrow * (k + 0.5) / len(order))
            self.trunks.setdefault(net, []).append(xl)
            self.trunks.setdefault(swap[net], []).append(snap(2 * centre - xl))
        if companion:
            inner = centre - centre_gap / 2 - width - COMPANION_GAP
            xl = snap(inner - cunits[0].width / 2)
            self.trunks[cgate] = [xl, snap(2 * centre - xl)]

        # Rows: (which device, unit, column side, flipped)
        placed = [(0, units[0], -1, False), (1, units[0], -1, True),
                  (1, units[1], 1, False), (0, units[1], 1, True)]
        low, high = 0.0, 0.0
        for device, unit, side, flip_y in placed:
            y = -row_gap / 2 if flip_y else row_gap / 2
            if side < 0:
                ux = centre - centre_gap / 2 - unit.width
                place(cell, unit.cell, ux, y, flip_y=flip_y)
            else:
                ux = centre + centre_gap / 2 + unit.width
                place(cell, unit.cell, ux, y, flip_x=True, flip_y=flip_y)
            for t, net in terminals[device].items():
                y0, y1 = unit.strap(t)
                yc = y - (y0 + y1) / 2 if flip_y else y + (y0 + y1) / 2
                xt = [value for value in self.trunks[net] if (value - centre) * side > 0][0]
                via(cell, 2, xt, yc)
            low = min(low, -row_gap / 2 - unit.gate[1])
            high = max(high, row_gap / 2 + unit.gate[1])

            # Companion half beyond the unit, its source and drain straps
            # bridged to the unit's on Metal2 and its gate on its own trunk
            if companion:
                guest = cunits[0] if side < 0 else cunits[1]
                edge = centre - centre_gap / 2 - width - COMPANION_GAP
                if side < 0:
                    gx = edge - guest.width
                    place(cell, guest.cell, gx, y, flip_y=flip_y)
                else:
                    gx = 2 * centre - edge + guest.width
                    place(cell, guest.cell, gx, y, flip_x=True, flip_y=flip_y)
                for t in "sd":
                    y0, y1 = unit.strap(t)
                    ends = []
                    for owner, origin in ((unit, ux), (guest, gx)):
                        box = transform((owner.span[0], y0, owner.span[1], y1), origin, y,
                                        flip_x=side > 0, flip_y=flip_y)
                        ends += [box[0], box[2]]
                    yb0, yb1 = sorted((y - y0, y - y1) if flip_y else (y + y0, y + y1))
                    rect(cell, METAL2, min(ends), yb0, max(ends), yb1)
                y0, y1 = guest.strap("g")
                yc = y - (y0 + y1) / 2 if flip_y else y + (y0 + y1) / 2
                xt = [value for value in self.trunks[cgate] if (value - centre) * side > 0][0]
                via(cell, 2, xt, yc)

            # Dummy at the outer end, tied to the strip beside it
            dx = x
            if side < 0:
                place(cell, dummy.cell, dx, y, flip_y=flip_y)
            else:
                place(cell, dummy.cell, 2 * centre - dx, y, flip_x=True, flip_y=flip_y)
            x0, y0, x1, y1 = transform(dummy.tie, 0, y, flip_y=flip_y)
            if side < 0:
                rect(cell, METAL1, x - 1.29, y0, dx + x1, y1)
            else:
                rect(cell, METAL1, 2 * centre - dx - x1, y0, 2 * centre - x + 1.29, y1)
        self.low, self.high = low, high
        self.right = 2 * centre - x


def switch_groups(logic, pmos):
    """Groups the switch devices for one pair of rows: each PMOS above the
    NMOS that shares its drain, and the gate capacitors alone below."""
    groups, used = [], []
    for p in pmos:
        partners = [d for d in logic if d not in pmos and d["nodes"][0] == p["nodes"][0]]
        if len(partners) != 1:
            raise SystemExit(f"layout: mt_inpair switch {p['name']} needs exactly one NMOS on its drain")
        groups.append((partners, [p]))
        used += partners
    rest = [d for d in logic if d not in pmos and d not in used]
    if rest:
        groups.append((rest, []))
    return groups


def draw_inpair(kit, schematic):
    ports, devices = read_subckt(schematic, "mt_inpair")
    nmos = [d for d in devices if d["model"] == "sg13_lv_nmos"]
    pmos = [d for d in devices if d["model"] == "sg13_lv_pmos"]
    resistors = [d for d in devices if d["model"] == "rppd"]
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    foreign = [d["name"] for d in devices if d not in nmos + pmos + resistors + caps]
    ground = nmos[0]["nodes"][3]

    # Switches: every PMOS, the NMOS on a PMOS drain, and NMOS gate
    # capacitors to ground. The rest pair up into quads.
    logic = pmos + [d for d in nmos if d["nodes"][2] == ground
                    or any(p["nodes"][0] == d["nodes"][0] for p in pmos)]
    paired = [d for d in nmos if d not in logic]
    if foreign or len(paired) % 2:
        raise SystemExit(f"layout: mt_inpair needs nmos pairs, switches, rppd and cap_cmim only: {foreign}")
    pairs = list(zip(paired[0::2], paired[1::2]))
    supply = pmos[0]["nodes"][3] if pmos else None

    # A pair with the drains and sources of a larger pair is its companion
    def ends(pair):
        return [device["nodes"][k] for device in pair for k in (0, 2)]

    guests = {}
    for index, pair in enumerate(pairs):
        hosts = [k for k, other in enumerate(pairs) if k != index and ends(other) == ends(pair)
                 and int(other[0]["params"]["ng"]) > int(pair[0]["params"]["ng"])]
        if hosts:
            guests[hosts[0]] = pair
    if len(set(id(pair) for pair in guests.values())) != len(guests):
        raise SystemExit("layout: mt_inpair has a pair with two hosts")
    hosted = [pairs[k] for k in range(len(pairs)) if pairs[k] not in guests.values()]
    top = gdstk.Cell("mt_inpair")

    # Quads side by side, with a substrate strip between each two
    x = 0.0
    quads = []
    strip_x = []
    for index, (first, second) in enumerate(pairs):
        if (first, second) not in hosted:
            continue
        strip_x.append(x)
        quad = Quad(kit, top, first, second, x + 0.78 + 0.9, companion=guests.get(index))
        quads.append(quad)
        x = quad.right + 0.9
    strip_x.append(x)
    low = min(quad.low for quad in quads)
    high = max(quad.high for quad in quads)

    # Nets of the first device of each pair leave on the left
    side_of = {}
    for first, second in pairs:
        for a, b in zip(first["nodes"][:3], second["nodes"][:3]):
            if a != b:
                side_of.setdefault(a, -1)
                side_of.setdefault(b, 1)

    # One Metal4 bus per net above the quads. The order keeps the tank
    # nodes away from the inputs: the input gates and sources first, then
    # the inner drains, then bias nets, then the outputs. The switched gates
    # sit between the two inner drains, which would otherwise couple across
    # the pair.
    used = {net for quad in quads for net in quad.trunks}
    used |= {net for device in resistors + caps for net in device["nodes"][:2]}
    outer = [net for net in ports if net in used and net != ground]
    entry = [d for d in paired if d["nodes"][0] not in ports]
    inputs = [net for k in (1, 2) for net in outer if any(d["nodes"][k] == net for d in entry)]
    inputs = list(dict.fromkeys(inputs))
    outputs = [net for net in outer if net not in inputs and any(d["nodes"][0] == net for d in paired)]
    quiet = [net for net in outer if net not in inputs + outputs]
    inner = sorted(used - set(ports), key=lambda net: (-side_of.get(net, 0), net))
    nets = inputs + inner + quiet + outputs
    bus_y = {net: snap(high + 1.2 + LINK / 2 + k * (LINK + 0.8)) for k, net in enumerate(nets)}
    for quad in quads:
        for net, xs in quad.trunks.items():
            for xt in xs:
                rect(top, METAL3, xt - TRUNK / 2, low - 0.1, xt + TRUNK / 2, bus_y[net] + LINK / 2)
                via(top, 3, xt, bus_y[net])

    # Bias resistors below, turned flat, ends carried out to risers
    risers = {}
    y = snap(low - 1.5)
    for index, resistor in enumerate(resistors):
        res = kit.device("rppd", w=f"{value_um(resistor['params']['w']):g}u",
                         l=f"{value_um(resistor['params']['l']):g}u", b=int(resistor["params"].get("b", 0)))
        (bx0, by0), (bx1, by1) = res.bounding_box()
        rx0, ry0, rx1, ry1 = transform((bx0, by0, bx1, by1), 0, 0, turn=1)
        ox = snap(strip_x[-1] / 2 - (rx0 + rx1) / 2)
        oy = snap(y - ry1)
        place(top, res, ox, oy, turn=1)
        heads = sorted(transform(box, ox, oy, turn=1) for box in boxes(res, METAL1))
        for side, (hx0, hy0, hx1, hy1) in zip((-1, 1), (heads[0], heads[-1])):
            net = resistor["nodes"][0 if side < 0 else 1]
            xc, yc = (hx0 + hx1) / 2, (hy0 + hy1) / 2
            xr = snap(-1.2 - 0.8 * index) if side < 0 else snap(strip_x[-1] + 0.78 + 1.2 + 0.8 * index)
            stack(top, xc, yc, 1, 2)
            rect(top, METAL2, min(xc, xr) - 0.15, yc - 0.145, max(xc, xr) + 0.15, yc + 0.145)
            via(top, 2, xr, yc)
            rect(top, METAL3, xr - TRUNK / 2, yc - 0.3, xr + TRUNK / 2, bus_y[net] + LINK / 2)
            via(top, 3, xr, bus_y[net])
            risers.setdefault(net, []).append(xr)
        y = snap(oy + ry0 - 1.0)

    # MIMs beside the quads. The bottom plate lands on its own bus, and the
    # top plate reaches a bus higher up through an island of Metal5.
    for cap in caps:
        plate, bottom = cap["nodes"][:2]
        yb, yt = bus_y[bottom], bus_y[plate]
        if yt - yb < 1.9:
            raise SystemExit(f"layout: {cap['name']} needs the bus of {plate} well above that of {bottom}")
        mim = kit.device("cmim", w=f"{value_um(cap['params']['w']):g}u", l=f"{value_um(cap['params']['l']):g}u")
        mx0, my0, mx1, my1 = boxes(mim, METAL5)[0]
        tx0, ty0, tx1, ty1 = boxes(mim, TOPMET1)[0]
        left = side_of.get(bottom, -1) < 0
        x = strip_x[0] - 0.5 - mx1 if left else strip_x[-1] + 0.78 + 0.5 - mx0
        y = yb + 0.5 - my1
        place(top, mim, x, y)
        xc = x + (tx0 + tx1) / 2
        rect(top, TOPMET1, xc - 0.82, y + ty1 - 0.5, xc + 0.82, yt + 0.82)
        rect(top, METAL5, xc - 0.82, yt - 0.82, xc + 0.82, yt + 0.82)
        rect(top, TOPVIA1, xc - 0.21, yt - 0.21, xc + 0.21, yt + 0.21)
        via(top, 4, xc, yt)
        for k in range(int((mx1 - mx0 - 1.0) / 0.6)):
            via(top, 4, x + mx0 + 0.7 + 0.6 * k, yb)
        risers.setdefault(bottom, []).append(x + (mx0 if left else mx1))
        risers.setdefault(plate, []).append(xc)

    # Cascode gate switches above the buses, in one pair of rows. Their
    # columns to the buses stand right of the resistor risers and drop to
    # their buses on Metal3, under the Metal4 buses they cross.
    block_y = None
    pins = []
    if logic:
        engine = Rows(kit, ground, supply)
        lower, upper = engine.pack(switch_groups(logic, pmos), 0.0, 1)
        logic_nets = {net for d in logic for net in d["nodes"][:3]}
        exits = [net for net in nets if net in logic_nets]
        pins = [net for net in ports if net in logic_nets and net not in bus_y and net != ground]
        trunks = {net: "left" for net in [ground] + pins}
        trunks.update({net: "right" for net in exits})
        block = gdstk.Cell("mt_inpair_switches")
        drawn, strips, (_, _, _, block_top) = engine.draw(block, [(lower, upper)], trunks, 0.0)
        first = snap(strip_x[-1] + 0.78 + 1.2 + 0.8 * len(resistors))
        block_x = snap(first - min(drawn[net][0] for net in exits))
        block_y = snap(max(bus_y.values()) + LINK / 2 + 2.0)
        place(top, block, block_x, block_y)
        drop = block_y - 0.7
        for net in exits:
            xc, y0, _ = drawn[net]
            xc = snap(xc + block_x)
            rect(top, METAL4, xc - TRACK_WIDTH / 2, drop - 0.25, xc + TRACK_WIDTH / 2, block_y + y0 + 0.2)
            via(top, 3, xc, drop)
            rect(top, METAL3, xc - TRACK_WIDTH / 2, bus_y[net] - 0.25, xc + TRACK_WIDTH / 2, drop + 0.25)
            via(top, 3, xc, bus_y[net])
            risers.setdefault(net, []).append(xc)
        roof = snap(block_y + block_top + 0.3)
        for net in pins:
            xc, _, y1 = drawn[net]
            xc = snap(xc + block_x)
            rect(top, METAL4, xc - TRACK_WIDTH / 2, block_y + y1 - 0.2, xc + TRACK_WIDTH / 2, roof + 0.6)
            port(top, net, METAL4, xc - TRACK_WIDTH / 2, roof, xc + TRACK_WIDTH / 2, roof + 0.6)

    # Ring and strips. The strips rise to the ring's top side, or to a bar
    # under the switches that joins the ring's sides.
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring = ptap_ring(kit, top, bx0 - 0.6, by0 - 0.6, bx1 + 0.6, by1 + 0.6)
    strip = kit.device("ptap1", w="0.78u", l=f"{snap(high - low + 1.6):g}u")
    reach = ring[3] - 0.14 if block_y is None else block_y + PTAP_HEIGHT - 0.14
    for xs in strip_x:
        place(top, strip, xs, low - 0.8)
        rect(top, METAL1, xs + 0.14, low - 0.6, xs + 0.64, reach)
    if block_y is not None:
        rect(top, METAL1, ring[0] + 0.14, block_y + 0.14, ring[2] - 0.14, block_y + PTAP_HEIGHT - 0.14)

    # Buses out to the edge
    for net, yb in bus_y.items():
        xs = [xt for quad in quads for xt in quad.trunks.get(net, [])] + risers.get(net, [])
        y0, y1 = yb - LINK / 2, yb + LINK / 2
        if side_of.get(net, -1) < 0:
            rect(top, METAL4, ring[0], y0, max(xs) + 0.3, y1)
            port(top, net, METAL4, ring[0], y0, ring[0] + 1.0, y1)
        else:
            rect(top, METAL4, min(xs) - 0.3, y0, ring[2], y1)
            port(top, net, METAL4, ring[2] - 1.0, y0, ring[2], y1)
    port(top, ground, METAL1, ring[0] + 0.14, ring[1] + 1.0, ring[0] + 0.64, ring[3] - 1.0)
    for k, net in enumerate(net for net in ports if net not in bus_y and net not in pins and net != ground):
        xp = ring[2] - 3.0 - k * 1.0
        rect(top, METAL3, xp - 0.2, ring[3] - 1.6, xp + 0.2, ring[3] - 1.0)
        port(top, net, METAL3, xp - 0.2, ring[3] - 1.6, xp + 0.2, ring[3] - 1.0)
    return top


# ==============================================================================
# Output
# ==============================================================================
COLOURS = {ACTIV: ("Activ", "#3a9e3a"), GATPOLY: ("GatPoly", "#d23b3b"), POLYRES: ("PolyRes", "#7a4a1a"),
           METAL1: ("Metal1", "#3b6fd2"), METAL2: ("Metal2", "#b45bd2"), METAL3: ("Metal3", "#d2a23b"),
           METAL4: ("Metal4", "#3bbcd2"), TOPMET1: ("TopMetal1", "#e07b20"), (36, 0): ("MIM", "#555555")}


def write_png(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6.4, 6 * (y1 - y0) / (x1 - x0) + 1.3), dpi=110)
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in COLOURS:
            axes.fill(*zip(*polygon.points), color=COLOURS[key][1], alpha=0.35, linewidth=0)
    for name, colour in COLOURS.values():
        axes.fill([], [], color=colour, alpha=0.5, label=name)
    figure.legend(loc="lower center", ncol=(len(COLOURS) + 1) // 2, fontsize=7, frameon=False)
    for label in cell.get_labels(depth=0):
        axes.text(*label.origin, label.text, fontsize=7, ha="center", va="center")
    axes.set_aspect("equal")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_xlabel("um")
    axes.set_title(cell.name, fontsize=9)
    figure.tight_layout(rect=(0, 0.7 / figure.get_figheight(), 1, 1))
    figure.savefig(path)
    plt.close(figure)


DRAW = {"mt_negr": draw_negr, "mt_varbank": draw_varbank, "mt_qdac": draw_qdac, "mt_inpair": draw_inpair}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to draw")
    parser.add_argument("--out", default="build/gds", help="GDS folder")
    parser.add_argument("--png", help="folder for a picture of each cell")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="schematic folder")
    args = parser.parse_args()

    kit = Kit()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in DRAW:
            raise SystemExit(f"layout: no drawing for {name}")
        cell = DRAW[name](kit, Path(args.spice) / f"{name}.spice")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
        if args.png:
            Path(args.png).mkdir(parents=True, exist_ok=True)
            write_png(cell, Path(args.png) / f"layout_{name}.png")


if __name__ == "__main__":
    main()
