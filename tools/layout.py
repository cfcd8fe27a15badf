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


class NarrowMos:
    """An nmos PCell for fingers too short to hold straps over the channel.
    Sources drop to a Metal1 bar below, the gate is contacted on a poly
    strap between that bar and the channel and carried on a Metal2 line,
    and drains rise to a Metal1 bar above, or are left to the caller."""

    source_bar = (-1.19, -0.95)
    gate_line  = (-0.55, -0.25)

    def __init__(self, kit, w, l, ng, drain_bar=True):
        device = kit.device("nmos", w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        self.cell = gdstk.Cell(device.name + ("_bars" if drain_bar else "_open"))
        self.cell.add(gdstk.Reference(device))
        self.stripes = boxes(device, METAL1)
        self.finger = max(box[3] for box in self.stripes)
        self.width = max(box[2] for box in boxes(device, ACTIV))
        self.span = (self.stripes[0][0], self.stripes[-1][2])
        sources = self.stripes[0::2]
        self.drains = self.stripes[1::2]
        centre = [(box[0] + box[2]) / 2 for box in self.stripes]

        # Sources
        y0, y1 = self.source_bar
        for x0, _, x1, _ in sources:
            rect(self.cell, METAL1, x0, y0, x1, 0)
        rect(self.cell, METAL1, self.span[0], y0, self.span[1], y1)

        # Gate strap, contacted under each drain
        rect(self.cell, GATPOLY, centre[0] - 0.15, -0.55, centre[-1] + 0.15, -0.10)
        for x0, _, x1, _ in self.drains:
            xc = (x0 + x1) / 2
            rect(self.cell, CONT, xc - 0.08, -0.48, xc + 0.08, -0.32)
            rect(self.cell, METAL1, xc - 0.105, -0.70, xc + 0.105, -0.255)
            via(self.cell, 1, xc, -0.40)
        rect(self.cell, METAL2, centre[0] - 0.15, self.gate_line[0], centre[-1] + 0.15, self.gate_line[1])

        # Drains
        self.top = self.finger + 0.18
        if drain_bar:
            self.drain_bar = (self.finger + 0.45, self.finger + 0.69)
            for x0, _, x1, _ in self.drains:
                rect(self.cell, METAL1, x0, self.finger, x1, self.drain_bar[1])
            rect(self.cell, METAL1, self.span[0], self.drain_bar[0], self.span[1], self.drain_bar[1])
            self.top = self.drain_bar[1]
        self.bottom = self.source_bar[0]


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
# mt_varbank: unit varactor arrays with the bits interleaved
# ==============================================================================
def interleave(cells, counts, centre=None, turn=None):
    """Hands the cells (row, column) to groups of units by halving the
    array again and again and splitting each group evenly between the
    halves, so every group is spread over the whole array. An odd unit goes
    to the half nearer the array's centre, or to each half in turn."""
    if not cells:
        return {}
    if centre is None:
        centre = (sum(c[0] for c in cells) / len(cells), sum(c[1] for c in cells) / len(cells))
        turn = [0]
    if len(cells) == 1:
        owner = [key for key, count in counts.items() if count]
        return {cells[0]: owner[0]} if owner else {}
    rows = {cell[0] for cell in cells}
    cols = {cell[1] for cell in cells}
    axis = 1 if len(cols) >= len(rows) else 0
    ordered = sorted(cells, key=lambda cell: (cell[axis], cell[1 - axis]))
    parts = [ordered[:len(ordered) // 2], ordered[len(ordered) // 2:]]

    def distance(part):
        return round(sum(abs(c[0] - centre[0]) + abs(c[1] - centre[1]) for c in part) / len(part), 6)

    near = [distance(part) for part in parts]
    room = [len(part) for part in parts]
    split = [{}, {}]
    for key, count in sorted(counts.items(), key=lambda item: (-item[1], item[0])):
        share = [count // 2, count // 2]
        if count % 2:
            if near[0] != near[1]:
                side = 0 if near[0] < near[1] else 1
            else:
                side = turn[0]
                turn[0] = 1 - turn[0]
            if room[side] - share[side] < 1:
                side = 1 - side
            share[side] += 1
        for side in (0, 1):
            if share[side] > room[side]:
                share[1 - side] += share[side] - room[side]
                share[side] = room[side]
        for side in (0, 1):
            split[side][key] = share[side]
            room[side] -= share[side]
    return {**interleave(parts[0], split[0], centre, turn), **interleave(parts[1], split[1], centre, turn)}


class Varactor:
    """One finger of the bank: source and drain joined under the channel,
    a contacted poly head above it."""

    def __init__(self, kit, w, l):
        device = kit.device("nmos", w=f"{w:g}u", l=f"{l:g}u", ng=1)
        self.cell = gdstk.Cell(device.name + "_unit")
        self.cell.add(gdstk.Reference(device))
        (sx0, _, sx1, top), (dx0, _, dx1, _) = boxes(device, METAL1)
        gate = boxes(device, GATPOLY)[0]
        self.width = max(box[2] for box in boxes(device, ACTIV))
        self.centre = snap((gate[0] + gate[2]) / 2)
        self.finger = top

        # Joined source and drain
        rect(self.cell, METAL1, sx0, -0.45, sx1, 0)
        rect(self.cell, METAL1, dx0, -0.45, dx1, 0)
        rect(self.cell, METAL1, sx0, -0.69, dx1, -0.45)
        self.bar = -0.69

        # Poly head
        xc = self.centre
        rect(self.cell, GATPOLY, xc - 0.15, top + 0.13, xc + 0.15, top + 0.43)
        rect(self.cell, CONT, xc - 0.08, top + 0.20, xc + 0.08, top + 0.36)
        self.strap = (top + 0.18, top + 0.41)


def draw_varbank(kit, schematic):
    ports, devices = read_subckt(schematic, "mt_varbank")
    varactors = [device for device in devices if device["model"] == "sg13_lv_nmos"]
    caps = [device for device in devices if device["model"] == "cap_cmim"]
    ground = varactors[0]["nodes"][3]
    gates = [net for net in ports if any(device["nodes"][1] == net for device in varactors)]
    if len(gates) != 2:
        raise SystemExit("layout: mt_varbank needs varactors on exactly two tank nodes")

    # Units of each side, grouped by the code net on source and drain
    finger = {(round(value_um(d["params"]["w"]) / int(d["params"].get("ng", 1)), 3),
               value_um(d["params"]["l"])) for d in varactors}
    if len(finger) != 1:
        raise SystemExit(f"layout: mt_varbank varactors differ in unit size: {sorted(finger)}")
    unit_w, unit_l = finger.pop()
    codes = sorted({d["nodes"][0] for d in varactors}, key=lambda net: ports.index(net))
    sides = []
    for gate in gates:
        counts = {}
        for device in varactors:
            drain, node, source, _ = device["nodes"]
            if node != gate:
                continue
            if drain != source:
                raise SystemExit(f"layout: varactor {device['name']} has source and drain apart")
            counts[drain] = counts.get(drain, 0) + int(device["params"].get("ng", 1))
        sides.append(counts)

    unit = Varactor(kit, unit_w, unit_l)
    count = max(sum(side.values()) for side in sides)
    columns = 2 ** math.ceil(math.log2(math.sqrt(2 * count)))
    rows = math.ceil(count / columns)
    cells = [(row, column) for row in range(rows) for column in range(columns)]
    sides = [interleave(cells[:sum(side.values())], side) for side in sides]
    pitch = snap(unit.width + 0.32)
    line_pitch = 0.5
    trunk_pitch = 0.7
    gap = snap(len(codes) * trunk_pitch + 1.2)
    outer = gap / 2 + columns * pitch
    tank_trunk = snap(outer + 0.9)

    top = gdstk.Cell("mt_varbank")
    code_x = {net: snap((k - (len(codes) - 1) / 2) * trunk_pitch) for k, net in enumerate(codes)}
    line_y = {}
    strap_y = []
    tap_y = []

    # Rows, with a substrate strip under every second one
    y = 0.0
    for row in range(rows):
        if row % 2 == 0:
            tap_y.append(y)
            y += 0.78 + 0.6
        lines = {net: snap(y + 0.4 + line_pitch * k) for k, net in enumerate(codes)}
        bar = snap(max(lines.values()) + 0.12 + 0.35)
        base = snap(bar - unit.bar)
        for side, order in enumerate(sides):
            flip = side == 1
            for column in range(columns):
                net = order.get((row, column))
                if net is None:
                    continue
                x = -outer + column * pitch + (pitch - unit.width) / 2
                xc = x + unit.centre
                xs = -xc if flip else xc
                place(top, unit.cell, -x if flip else x, base, flip_x=flip)
                rect(top, METAL1, xs - 0.105, lines[net] - 0.145, xs + 0.105, base + unit.bar)
                via(top, 1, xs, lines[net])
        for net, yl in lines.items():
            rect(top, METAL2, -outer, yl - 0.12, outer, yl + 0.12)
            via(top, 2, code_x[net], yl)
        line_y[row] = lines

        # Gate straps out to the tank trunks. Metal2 doubles each strap,
        # stitched between the units, to keep the series resistance of the
        # far varactors low.
        y0, y1 = base + unit.strap[0], base + unit.strap[1]
        strap_y.append((y0 + y1) / 2)
        for sign in (-1, 1):
            inner = sign * (gap / 2 + 0.2)
            rect(top, METAL1, sign * (tank_trunk + 0.2), y0, inner, y1)
            rect(top, METAL2, sign * (tank_trunk + 0.2), y0, inner, y1)
            stack(top, sign * tank_trunk, (y0 + y1) / 2, 1, 3)
            for column in range(0, columns, 2):
                via(top, 1, sign * (outer - column * pitch), (y0 + y1) / 2)
        y = snap(y1 + 0.8)
    array_top = y

    # Code trunks between the halves
    low = min(min(lines.values()) for lines in line_y.values()) - 0.3
    for net, x in code_x.items():
        rect(top, METAL3, x - 0.15, low, x + 0.15, array_top + 1.0)

    # Fixed capacitors under the array, top plate out to the tank trunk
    tank_low = min(strap_y) - 0.3
    plates = []
    for cap in caps:
        plate, bottom = cap["nodes"][:2]
        if plate not in gates or bottom != ground:
            raise SystemExit(f"layout: {cap['name']} must sit between a tank node and {ground}")
        sign = -1 if plate == gates[0] else 1
        mim = kit.device("cmim", w=f"{value_um(cap['params']['w']):g}u", l=f"{value_um(cap['params']['l']):g}u")
        mx0, my0, mx1, my1 = boxes(mim, METAL5)[0]
        x = sign * (gap / 2 + 2.0) - (mx1 if sign < 0 else mx0)
        y = -1.5 - my1
        place(top, mim, x, y)
        tx0, ty0, tx1, ty1 = boxes(mim, TOPMET1)[0]
        ty = y + (ty0 + ty1) / 2
        xt = sign * tank_trunk
        rect(top, TOPMET1, xt + sign * 0.82, ty - 0.82, x + (tx0 if sign < 0 else tx1), ty + 0.82)
        rect(top, METAL5, xt - 0.82, ty - 0.82, xt + 0.82, ty + 0.82)
        rect(top, TOPVIA1, xt - 0.21, ty - 0.21, xt + 0.21, ty + 0.21)
        stack(top, xt, ty, 3, 5)
        tank_low = min(tank_low, ty - 0.4)
        plates.append((x + mx0, y + my0, x + mx1))

    # Tank trunks
    for sign in (-1, 1):
        rect(top, METAL3, sign * tank_trunk - 0.4, tank_low, sign * tank_trunk + 0.4, array_top + 1.0)

    # Substrate strips across the array, ring round everything
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring = ptap_ring(kit, top, bx0 - 0.6, by0 - 1.6, bx1 + 0.6, by1 + 0.6)
    tap_strips(kit, top, ring, tap_y)

    # Bottom plates down to the ring
    for px0, py0, px1 in plates:
        rect(top, METAL5, px0, ring[1] + 0.14, px1, py0 + 1.0)
        for k in range(int((px1 - px0 - 1.0) / 0.8)):
            stack(top, px0 + 0.7 + 0.8 * k, ring[1] + 0.39, 1, 5)

    # Ports
    yp = array_top + 0.2
    for net, x in code_x.items():
        port(top, net, METAL3, x - 0.15, yp, x + 0.15, yp + 0.6)
    for sign, gate in zip((-1, 1), gates):
        port(top, gate, METAL3, sign * tank_trunk - 0.4, yp, sign * tank_trunk + 0.4, yp + 0.6)
    port(top, ground, METAL1, ring[0] + 0.14, ring[1] + 1.0, ring[0] + 0.64, ring[3] - 1.0)
    spare = [net for net in ports if net not in codes and net not in gates and net != ground]
    for k, net in enumerate(spare):
        x = tank_trunk - 2.0 - 1.0 * k
        rect(top, METAL3, x - 0.15, yp, x + 0.15, yp + 0.6)
        port(top, net, METAL3, x - 0.15, yp, x + 0.15, yp + 0.6)
    return top


# ==============================================================================
# mt_qdac: mirror fingers in shared rows with the bits interleaved
# ==============================================================================
def bar_to_trunk(cell, x, y, level):
    """Drops a Metal1 bar (level 1) or a Metal2 line (level 2) onto the
    Metal3 trunk at x."""
    if level == 1:
        via(cell, 1, x, y)
        pad(cell, METAL2, x, y, vertical=False)
    via(cell, 2, x, y)


def draw_qdac(kit, schematic):
    ports, devices = read_subckt(schematic, "mt_qdac")
    foreign = [device["name"] for device in devices if device["model"] != "sg13_lv_nmos"]
    if foreign:
        raise SystemExit(f"layout: mt_qdac has devices of other kinds: {foreign}")
    ground = devices[0]["nodes"][3]
    diodes = [d for d in devices if d["nodes"][0] == d["nodes"][1] and d["nodes"][2] == ground]
    if len(diodes) != 1:
        raise SystemExit("layout: mt_qdac needs exactly one diode-connected reference")
    gate = diodes[0]["nodes"][1]
    mirrors = [d for d in devices if d["nodes"][1] == gate and d["nodes"][2] == ground]
    switches = [d for d in devices if d not in mirrors]

    # Mirror fingers share one size; two fingers hang on each drain stripe
    finger = {(round(value_um(d["params"]["w"]) / int(d["params"]["ng"]), 3), value_um(d["params"]["l"]))
              for d in mirrors}
    if len(finger) != 1:
        raise SystemExit(f"layout: mt_qdac mirrors differ in finger size: {sorted(finger)}")
    finger_w, finger_l = finger.pop()
    counts = {}
    for device in mirrors:
        if int(device["params"]["ng"]) % 2:
            raise SystemExit(f"layout: mirror {device['name']} needs an even finger count")
        counts[device["nodes"][0]] = counts.get(device["nodes"][0], 0) + int(device["params"]["ng"]) // 2

    nets = [gate] + [net for net in counts if net != gate]
    for device in switches:
        nets += [net for net in device["nodes"][:3] if net != ground and net not in nets]
    trunk_pitch = 0.8

    # Rows of about square aspect
    sample = NarrowMos(kit, finger_w * 2, finger_l, 2, drain_bar=False)
    stripe_pitch = sample.stripes[1][0] - sample.stripes[0][0]
    row_height = 2.4 + 0.45 * len(counts)
    total = sum(counts.values())
    per_row = max(4, math.ceil(math.sqrt(total * row_height / (2 * stripe_pitch))))
    cells = [(k // per_row, k % per_row) for k in range(total)]
    owner = interleave(cells, counts)
    rows = [[owner[(row, column)] for column in range(per_row) if (row, column) in owner]
            for row in range(math.ceil(total / per_row))]

    top = gdstk.Cell("mt_qdac")
    ground_bars = []
    tap_y = []
    drops = []
    y = 0.0

    # Switches and any other device, one band each, bottom up
    for index, device in enumerate(switches):
        if index % 3 == 0:
            tap_y.append(y)
            y += 0.78 + 0.6
        unit = NarrowMos(kit, value_um(device["params"]["w"]), value_um(device["params"]["l"]),
                         int(device["params"].get("ng", 1)))
        base = snap(y - unit.bottom)
        place(top, unit.cell, 0, base)
        drain, node, source, _ = device["nodes"]
        for net, (y0, y1), level in ((source, unit.source_bar, 1), (node, unit.gate_line, 2),
                                     (drain, unit.drain_bar, 1)):
            layer = METAL1 if level == 1 else METAL2
            if net == ground:
                ground_bars.append((base + y0, base + y1, unit.span[0]))
                continue
            drops.append((net, base + (y0 + y1) / 2, level, layer, base + y0, base + y1, unit.span[1]))
        y = snap(base + unit.top + 0.6)

    # Mirror rows
    for index, row in enumerate(rows):
        if index % 2 == 0:
            tap_y.append(y)
            y += 0.78 + 0.6
        unit = NarrowMos(kit, finger_w * 2 * len(row), finger_l, 2 * len(row), drain_bar=False)
        base = snap(y - unit.bottom)
        place(top, unit.cell, 0, base)
        ground_bars.append((base + unit.source_bar[0], base + unit.source_bar[1], unit.span[0]))
        y0, y1 = unit.gate_line
        drops.append((gate, base + (y0 + y1) / 2, 2, METAL2, base + y0, base + y1, unit.span[1]))

        present = [net for net in nets if net in row]
        line_y = {net: snap(base + unit.finger + 0.7 + 0.45 * k) for k, net in enumerate(present)}
        first = {}
        for (x0, _, x1, _), net in zip(unit.drains, row):
            yl = line_y[net]
            rect(top, METAL1, x0, base + unit.finger, x1, yl + 0.145)
            rect(top, METAL1, x0 - 0.025, yl - 0.145, x1 + 0.025, yl + 0.145)
            via(top, 1, (x0 + x1) / 2, yl)
            first.setdefault(net, x0 - 0.1)
        for net, yl in line_y.items():
            drops.append((net, yl, 2, METAL2, yl - 0.11, yl + 0.11, first[net]))
        y = snap(max(line_y.values()) + 0.11 + 0.6)

    # Trunks right of everything, each bar or line carried out to its own
    (_, _), (right, _) = top.bounding_box()
    trunk_x = {net: snap(right + 1.2 + trunk_pitch * k) for k, net in enumerate(nets)}
    reach = {}
    for net, yc, level, layer, y0, y1, start in drops:
        xt = trunk_x[net]
        rect(top, layer, start, y0, xt + 0.3, y1)
        bar_to_trunk(top, xt, yc, level)
        reach.setdefault(net, []).append(yc)
    low = -1.0
    for net, xt in trunk_x.items():
        rect(top, METAL3, xt - 0.2, low, xt + 0.2, max(reach[net]) + 0.35)

    # Ring, strips and the grounded bars
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring = ptap_ring(kit, top, bx0 - 2.0, by0 - 0.6, bx1 + 0.6, by1 + 0.6)
    tap_strips(kit, top, ring, tap_y)
    for y0, y1, start in ground_bars:
        rect(top, METAL1, ring[0] + 0.14, y0, start + 0.2, y1)

    # Ports at the foot of their trunks
    for net in ports:
        if net == ground:
            port(top, net, METAL1, ring[0] + 0.14, ring[1] + 1.0, ring[0] + 0.64, ring[3] - 1.0)
        elif net in trunk_x:
            port(top, net, METAL3, trunk_x[net] - 0.2, low, trunk_x[net] + 0.2, low + 0.6)
        else:
            x = max(trunk_x.values()) + trunk_pitch * (1 + ports.index(net) % 4)
            rect(top, METAL3, x - 0.2, low, x + 0.2, low + 0.6)
            port(top, net, METAL3, x - 0.2, low, x + 0.2, low + 0.6)
    return top


# ==============================================================================
# mt_inpair: cross quads side by side, buses above, bias resistors below
# ==============================================================================
def halves(device):
    """Splits a device into two halves of whole fingers (w, ng)."""
    w, ng = value_um(device["params"]["w"]), int(device["params"]["ng"])
    first = (ng + 1) // 2
    return (snap(w * first / ng), first), (snap(w * (ng - first) / ng), ng - first)


class Quad:
    """Two matched devices as a cross quad: the first device top left and
    bottom right, the second top right and bottom left, a tied dummy at the
    outer end of each row, and a Metal3 trunk in each column for every net."""

    def __init__(self, kit, cell, first, second, x, row_gap=0.8, centre_gap=1.6):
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

        width = max(unit.width for unit in units)
        left = x + dummy.width + 0.3
        centre = left + width + centre_gap / 2
        self.trunks = {}
        narrow = min(unit.width for unit in units)
        for k, net in enumerate(order):
            xl = snap(centre - centre_gap / 2 - narrow + narrow * (k + 0.5) / len(order))
            self.trunks.setdefault(net, []).append(xl)
            self.trunks.setdefault(swap[net], []).append(snap(2 * centre - xl))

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

            # Dummy at the outer end, tied to the strip beside it
            dx = centre - centre_gap / 2 - width - 0.3 - dummy.width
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


def draw_inpair(kit, schematic):
    ports, devices = read_subckt(schematic, "mt_inpair")
    nmos = [d for d in devices if d["model"] == "sg13_lv_nmos"]
    resistors = [d for d in devices if d["model"] == "rppd"]
    caps = [d for d in devices if d["model"] == "cap_cmim"]
    foreign = [d["name"] for d in devices if d not in nmos + resistors + caps]
    if foreign or len(nmos) % 2:
        raise SystemExit(f"layout: mt_inpair needs nmos pairs, rppd and cap_cmim only: {foreign}")
    ground = nmos[0]["nodes"][3]
    top = gdstk.Cell("mt_inpair")

    # Quads side by side, with a substrate strip between each two
    x = 0.0
    quads = []
    strip_x = []
    for first, second in zip(nmos[0::2], nmos[1::2]):
        strip_x.append(x)
        quad = Quad(kit, top, first, second, x + 0.78 + 0.9)
        quads.append(quad)
        x = quad.right + 0.9
    strip_x.append(x)
    low = min(quad.low for quad in quads)
    high = max(quad.high for quad in quads)

    # One Metal4 bus per net above the quads. The order keeps the tank
    # nodes away from the inputs: the input gates and sources first, then
    # the inner drains, then bias nets, then the outputs.
    used = {net for quad in quads for net in quad.trunks}
    used |= {net for device in resistors + caps for net in device["nodes"][:2]}
    outer = [net for net in ports if net in used and net != ground]
    entry = [d for d in nmos if d["nodes"][0] not in ports]
    inputs = [net for k in (1, 2) for net in outer if any(d["nodes"][k] == net for d in entry)]
    inputs = list(dict.fromkeys(inputs))
    outputs = [net for net in outer if net not in inputs and any(d["nodes"][0] == net for d in nmos)]
    quiet = [net for net in outer if net not in inputs + outputs]
    nets = inputs + sorted(used - set(ports)) + quiet + outputs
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

    # Nets of the first device of each pair leave on the left
    side_of = {}
    for first, second in zip(nmos[0::2], nmos[1::2]):
        for a, b in zip(first["nodes"][:3], second["nodes"][:3]):
            if a != b:
                side_of.setdefault(a, -1)
                side_of.setdefault(b, 1)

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

    # Ring and strips, each strip joined to the ring's top side, then the
    # buses out to the edge
    (bx0, by0), (bx1, by1) = top.bounding_box()
    ring = ptap_ring(kit, top, bx0 - 0.6, by0 - 0.6, bx1 + 0.6, by1 + 0.6)
    strip = kit.device("ptap1", w="0.78u", l=f"{snap(high - low + 1.6):g}u")
    for xs in strip_x:
        place(top, strip, xs, low - 0.8)
        rect(top, METAL1, xs + 0.14, low - 0.6, xs + 0.64, ring[3] - 0.14)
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
    for k, net in enumerate(net for net in ports if net not in bus_y and net != ground):
        xp = ring[2] - 3.0 - k * 1.0
        rect(top, METAL3, xp - 0.2, ring[3] - 1.6, xp + 0.2, ring[3] - 1.0)
        port(top, net, METAL3, xp - 0.2, ring[3] - 1.6, xp + 0.2, ring[3] - 1.0)
    return top


# ==============================================================================
# Output
# ==============================================================================
COLOURS = {ACTIV: ("Activ", "#3a9e3a"), GATPOLY: ("GatPoly", "#d23b3b"), POLYRES: ("PolyRes", "#7a4a1a"),
           METAL1: ("Metal1", "#3b6fd2"), METAL2: ("Metal2", "#b45bd2"), METAL3: ("Metal3", "#d2a23b"),
           METAL4: ("Metal4", "#3bbcd2"), (36, 0): ("MIM", "#555555")}


def write_png(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(6.4, 6 * (y1 - y0) / (x1 - x0) + 0.9), dpi=110)
    for polygon in cell.get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in COLOURS:
            axes.fill(*zip(*polygon.points), color=COLOURS[key][1], alpha=0.35, linewidth=0)
    for name, colour in COLOURS.values():
        axes.fill([], [], color=colour, alpha=0.5, label=name)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(COLOURS), fontsize=7, frameon=False)
    for label in cell.get_labels(depth=0):
        axes.text(*label.origin, label.text, fontsize=7, ha="center", va="center")
    axes.set_aspect("equal")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_xlabel("um")
    axes.set_title(cell.name, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


DRAW = {"mt_negr": draw_negr, "mt_varbank": draw_varbank, "mt_qdac": draw_qdac, "mt_inpair": draw_inpair}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS, help="cells to draw")
    parser.add_argument("--out", default="build/gds", help="GDS folder")
    parser.add_argument("--png", help="folder for a picture of each cell")
    args = parser.parse_args()

    kit = Kit()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        if name not in DRAW:
            raise SystemExit(f"layout: no drawing for {name}")
        cell = DRAW[name](kit, ROOT / "spice" / f"{name}.spice")
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell, *cell.dependencies(True))
        library.write_gds(out / f"{name}.gds")
        print(f"wrote {out / name}.gds")
        if args.png:
            Path(args.png).mkdir(parents=True, exist_ok=True)
            write_png(cell, Path(args.png) / f"layout_{name}.png")


if __name__ == "__main__":
    main()
