#!/usr/bin/env python3
"""Draws the Gazmit core (mixer, key switch, driver) from kit PCells into build/gds/core.gds."""
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0)}
LEVELS = list(METALS)
# cut layer, size, space, lower and upper enclosure
VIAS = {
    "M1": ((19, 0), 0.19, 0.22, 0.05, 0.05),
    "M2": ((29, 0), 0.19, 0.22, 0.05, 0.05),
    "M3": ((49, 0), 0.19, 0.22, 0.05, 0.05),
    "M4": ((66, 0), 0.19, 0.22, 0.05, 0.05),
    "M5": ((125, 0), 0.42, 0.42, 0.1, 0.42),
}

library = gdstk.Library("gazmit", unit=1e-6, precision=1e-9)
top = library.new_cell("core")
wires = {}  # net -> [(level, [x0, y0, x1, y1], drawn)]


def rect(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def wire(net, level, x0, y0, x1, y1, drawn=True):
    box = [min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)]
    wires.setdefault(net, []).append((level, box, drawn))
    return box


placed = {}  # cut layer -> {grid cell: [boxes]}, so that overlapping via regions share their cuts


def free(layer, box, space):
    grid = placed.setdefault(layer, {})
    key = (int(box[0] // 2), int(box[1] // 2))
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            for other in grid.get((key[0] + i, key[1] + j), []):
                if (box[0] < other[2] + space and other[0] < box[2] + space and
                        box[1] < other[3] + space and other[1] < box[3] + space):
                    return False
    grid.setdefault(key, []).append(box)
    return True


def cuts(layer, size, space, x0, y0, x1, y1):
    columns = int((x1 - x0 + space + 1e-6) // (size + space))
    rows = int((y1 - y0 + space + 1e-6) // (size + space))
    if columns > 3 and rows > 3 and space < 0.29:
        return cuts(layer, size, 0.29, x0, y0, x1, y1)  # wider pitch inside large arrays (Vn.b1)
    if columns < 1 or rows < 1:
        return 0
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = round(left + i * (size + space), 3), round(bottom + j * (size + space), 3)
            box = (x, y, round(x + size, 3), round(y + size, 3))
            if free(layer, box, space - 1e-4):
                rect(layer, *box)
    return columns * rows


def draw_wires():
    """Draws every named wire, then cuts vias wherever two wires of one net on adjacent levels overlap."""
    for net, shapes in wires.items():
        for level, box, drawn in shapes:
            if drawn:
                rect(METALS[level], *box)
        for lower, upper in zip(LEVELS, LEVELS[1:]):
            layer, size, space, enclose_low, enclose_high = VIAS[lower]
            inset = max(enclose_low, enclose_high)
            for level_a, a, _ in shapes:
                for level_b, b, _ in shapes:
                    if level_a != lower or level_b != upper:
                        continue
                    x0, y0 = max(a[0], b[0]) + inset, max(a[1], b[1]) + inset
                    x1, y1 = min(a[2], b[2]) - inset, min(a[3], b[3]) - inset
                    if x1 > x0 and y1 > y0:
                        cuts(layer, size, space, x0, y0, x1, y1)


def label(net, level, x, y):
    layer = METALS[level]
    rect((layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=25))


# KIT DEVICES

requests = {}


def device(pcell, **params):
    name = pcell + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    requests[name] = (pcell, params)
    return name


PTAP = device("ptap1", w=4, l=1)
NTAP = device("ntap1", w=2, l=1)


def make_pcells():
    folder = BUILD / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / "request.txt"
    lines = []
    for name, (pcell, params) in requests.items():
        pairs = " ".join(f"{key}={value}u" if key != "ng" else f"{key}={value}" for key, value in params.items())
        lines.append(f"{name} {pcell} {folder / (name + '.gds')} {pairs}")
    request.write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT))
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tools" / "pcells.py"), "-rd", f"request={request}"],
                   check=True, env=environment)
    cells = {}
    for name in requests:
        source = gdstk.read_gds(str(folder / (name + ".gds")))
        cell = [c for c in source.cells if c.name == name][0]
        library.add(cell)
        cells[name] = cell
    return cells


def boxes(cell, layer):
    found = {(a[0], a[1], b[0], b[1]) for a, b in
             (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer)}
    return sorted(found, key=lambda box: (box[0], box[1]))


# ROWS
# Every device of a row stands on one baseline. Source and drain stripes rise in Metal1 to
# horizontal Metal2 straps over or above the row, and each gate is contacted below the active
# area and drops in Metal1 to its own strap under the row. A tie strip closes the row.

class Row:
    def __init__(self, x, y, gates, straps, tie="VSS", gap=0.6):
        self.x, self.y, self.cursor, self.gap = x, y, x, gap
        self.gate_nets, self.strap_list, self.tie = gates, straps, tie
        self.straps = []

    def add(self, name, nets, gate, tie=False):
        cell = cells[name]
        active = boxes(cell, ACTIV)
        body = boxes(cell, (128, 0)) or active
        left = min(b[0] for b in body)
        dx, dy = self.cursor - left, self.y
        top.add(gdstk.Reference(cell, (dx, dy)))
        stripes = [(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in boxes(cell, METALS["M1"])]
        if cell.name.startswith("rppd"):
            self.resistor(stripes, nets)
        else:
            gates = [(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in boxes(cell, GATPOLY)]
            self.mos(stripes, gates, nets, gate, tie)
        self.cursor += max(b[2] for b in body) - left + self.gap

    def strap_y(self, net):
        return [(self.y + y0, self.y + y1) for strap_net, y0, y1 in self.strap_list if strap_net == net]

    def gate_y(self, net):
        if net not in self.gate_nets:
            bottom = self.y - 1.4 - len(self.gate_nets)
            return bottom - 1.0, bottom
        index = self.gate_nets.index(net)
        return self.y - 1.2 - index, self.y - 0.6 - index

    def rise(self, net, x0, x1, bottom):
        spans = self.strap_y(net)
        if not spans:
            raise ValueError(f"row at y={self.y} has no strap for {net}")
        centre = (x0 + x1) / 2
        wire(net, "M1", x0, bottom, x1, max(y1 for _, y1 in spans))
        for y0, y1 in spans:
            wire(net, "M1", centre - 0.145, y0, centre + 0.145, y1)

    def drop(self, net, centre, top_y):
        y0, y1 = self.gate_y(net)
        wire(net, "M1", centre - 0.15, y0, centre + 0.15, top_y)

    def mos(self, stripes, gates, nets, gate, tie):
        base = self.y
        x0, x1 = gates[0][0], gates[-1][2]
        centre = (x0 + x1) / 2
        x0, x1 = min(x0, centre - 0.15), max(x1, centre + 0.15)
        rect(GATPOLY, x0, base - 0.52, x1, base - 0.18)
        count = cuts(CONT, 0.16, 0.18, x0 + 0.07, base - 0.45, x1 - 0.07, base - 0.29)
        if count == 0:
            raise ValueError("no gate contact")
        if tie:
            left, right = stripes[0][0], stripes[-1][2]
            wire(gate, "M1", left, base - 0.5, right, base - 0.24)
            for s in stripes:
                wire(gate, "M1", s[0], base - 0.5, s[2], s[1])
        else:
            wire(gate, "M1", x0 + 0.02, base - 0.5, x1 - 0.02, base - 0.24)
            for s, net in zip(stripes, nets):
                self.rise(net, s[0], s[2], s[1])
        self.drop(gate, centre, base - 0.24)

    def resistor(self, stripes, nets):
        low, high = sorted(stripes, key=lambda s: s[1])
        centre = (low[0] + low[2]) / 2
        self.drop(nets[0], centre, low[3])
        self.rise(nets[1], centre - 0.08, centre + 0.08, high[1])

    def close(self, ties=True):
        right = self.cursor - self.gap
        for net, y0, y1 in self.strap_list:
            self.straps.append((net, wire(net, "M2", self.x, self.y + y0, right, self.y + y1)))
        for net in self.gate_nets:
            y0, y1 = self.gate_y(net)
            self.straps.append((net, wire(net, "M2", self.x, y0, right, y1)))
        if ties:
            y0 = self.y - 1.4 - len(self.gate_nets)
            name, width, pitch = (PTAP, 4.0, 4.6) if self.tie == "VSS" else (NTAP, 2.0, 1e9)
            count = max(1, int((right - self.x + 0.6) // pitch))
            spots = [self.x + index * pitch for index in range(count)]
            if self.tie == "VSS" and spots[-1] + width < right - 0.1:
                spots.append(max(right - width, spots[-1] + pitch))
            for spot in spots:
                top.add(gdstk.Reference(cells[name], (spot, y0 - 1.0)))
            stop = spots[-1] + width
            wire(self.tie, "M1", self.x + 0.2, y0 - 0.85, stop - 0.2, y0 - 0.15)
            self.straps.append((self.tie, wire(self.tie, "M2", self.x, y0 - 1.0, max(right, stop), y0)))
        return self

    def bottom(self):
        return self.y - 1.4 - len(self.gate_nets) - 1.0


trunks = {}


def trunk(net, x, y0, y1, width, rows, level="M3"):
    """A vertical wire of one net; the net's straps in the given rows are stretched to reach it."""
    box = wire(net, level, x, y0, x + width, y1)
    trunks.setdefault(net, []).append(box)
    for row in rows:
        for strap_net, strap in row.straps:
            if strap_net == net and strap[1] >= y0 and strap[3] <= y1:
                strap[0], strap[2] = min(strap[0], x), max(strap[2], x + width)
    return box


# DEVICES
QUAD = device("nmos", w=32, l=0.13, ng=2)
QUAD_DUMMY = device("nmos", w=16, l=0.13, ng=1)
TAIL = device("nmos", w=192, l=0.2, ng=64)
MIRROR = device("nmos", w=3, l=0.2, ng=1)
SMALL_N = device("nmos", w=1, l=0.13, ng=1)
SMALL_P = device("pmos", w=1, l=0.13, ng=1)
LOAD = device("rppd", w=4, l=2.5)
SERIES = device("nmos", w=24, l=0.13, ng=4)
SHUNT = device("nmos", w=8, l=0.13, ng=2)
CLAMP = device("nmos", w=2, l=0.13, ng=1)
BIAS = device("rppd", w=0.5, l=3.6)
INPUT_CAP = device("cmim", w=35.6, l=35.6)
OUTPUT_CAP = device("cmim", w=29.4, l=29.4)


def nwell(row, top_y):
    """One well and one pSD over a PMOS row, so that the devices' own pieces never leave a notch."""
    rect(NWELL, row.x - 0.6, row.bottom() - 0.4, row.cursor - row.gap + 0.6, row.y + top_y)
    rect(PSD, row.x - 0.18, row.y - 0.3, row.cursor - row.gap + 0.18, row.y + top_y - 0.1)


# MIXER
# Rows from the bottom: sleep holds, tail mirror, LO pair, data quad, loads. Inputs and supplies
# come in on trunks at the left, the outputs leave on trunks at the right.

def mixer(x, y):
    left = x + 18.0
    holds = Row(left, y + 3.4, ["ENI"], [("VDD", 1.6, 2.2), ("srcp", 2.8, 3.4), ("srcn", 4.0, 4.6),
                                          ("tail", 5.2, 5.8)], tie="VDD")
    holds.add(SMALL_P, ("VDD", "srcp"), "ENI")
    holds.add(SMALL_P, ("VDD", "srcn"), "ENI")
    holds.add(SMALL_P, ("VDD", "tail"), "ENI")
    holds.close()
    nwell(holds, 1.4)

    base = holds.y + 5.8 + 0.8 + 4.4
    tail = Row(left, base, ["IMIX", "ENB"], [("VSS", 0.2, 1.2), ("tail", 1.8, 2.8), ("IMIX", 3.6, 4.2),
                                             ("tail", 4.8, 6.8)])
    tail.add(SMALL_N, ("VSS", "IMIX"), "ENB")
    tail.add(MIRROR, ("VSS", "IMIX"), "IMIX")
    tail.add(TAIL, ["VSS", "tail"] * 32 + ["VSS"], "IMIX")
    tail.close()

    base = tail.y + 6.8 + 0.8 + 4.4
    lo = Row(left, base, ["LOP", "LON"], [("tail", 0.5, 3.5), ("srcp", 5.0, 7.0), ("srcn", 9.0, 11.0),
                                          ("tail", 12.5, 15.5)])
    lo.add(QUAD_DUMMY, None, "VSS", tie=True)
    for gate, drain in (("LOP", "srcp"), ("LON", "srcn"), ("LON", "srcn"), ("LOP", "srcp")):
        lo.add(QUAD, ("tail", drain, "tail"), gate)
    lo.add(QUAD_DUMMY, None, "VSS", tie=True)
    lo.close()

    base = lo.y + 16.2 + 0.8 + 4.4
    quad = Row(left, base, ["D", "DB"], [("srcp", 0.5, 2.5), ("mixp", 3.5, 6.5), ("mixn", 9.5, 12.5),
                                         ("srcn", 13.5, 15.5)])
    quad.add(QUAD_DUMMY, None, "VSS", tie=True)
    order = (("D", "srcp", "mixp"), ("DB", "srcp", "mixn"), ("D", "srcn", "mixn"), ("DB", "srcn", "mixp"))
    for gate, source, drain in order + order[::-1]:
        quad.add(QUAD, (source, drain, source), gate)
    quad.add(QUAD_DUMMY, None, "VSS", tie=True)
    quad.close()

    base = quad.y + 16.2 + 0.8 + 4.4
    loads = Row(left, base, ["mixp", "mixn"], [("VDD", 3.4, 5.4)], gap=1.0)
    loads.add(LOAD, ("mixp", "VDD"), None)
    loads.add(LOAD, ("mixn", "VDD"), None)
    loads.close()

    rows = [holds, tail, lo, quad, loads]
    bottom, height = holds.bottom(), loads.y + 5.4 - holds.bottom()
    nets = ["VSS", "VDD", "tail", "srcp", "srcn", "IMIX", "ENB", "ENI", "LOP", "LON", "D", "DB"]
    for index, net in enumerate(nets):
        width = 2.0 if net in ("VSS", "VDD", "tail") else 0.8
        trunk(net, x + 0.5 + 1.45 * index, bottom, bottom + height, width if width < 1 else 1.0, rows)
    right = max(row.cursor for row in rows) + 1.0
    trunk("mixp", right, quad.y - 1.0, loads.y, 1.0, rows)
    trunk("mixn", right + 2.0, quad.y - 1.0, loads.y, 1.0, rows)
    return right + 3.0, bottom + height


def stack(net, x0, y0, x1, y1, low, high):
    for level in LEVELS[LEVELS.index(low):LEVELS.index(high) + 1]:
        wire(net, level, x0, y0, x1, y1)


def capacitor(name, x, y, top_net, bottom_net):
    """A MIM with its plates registered to their nets; the bottom plate is Metal5, the top TopMetal1."""
    cell = cells[name]
    top.add(gdstk.Reference(cell, (x, y)))
    mim = boxes(cell, (36, 0))[0]
    plate = boxes(cell, METALS["M5"])[0]
    upper = boxes(cell, METALS["TM1"])[0]
    wire(bottom_net, "M5", plate[0] + x, plate[1] + y, plate[2] + x, plate[3] + y, drawn=False)
    wire(top_net, "TM1", upper[0] + x, upper[1] + y, upper[2] + x, upper[3] + y, drawn=False)
    return (mim[0] + x, mim[1] + y, mim[2] + x, mim[3] + y)


def bottom_plate(net, cap, x, y_low):
    """Metal5 from the bottom plate's lower edge down to a stack onto a Metal3 trunk."""
    wire(net, "M5", x, y_low, x + 2.0, cap[1] - 0.6)
    stack(net, x, y_low, x + 2.0, y_low + 2.0, "M3", "M5")


# KEY SWITCH
# Two rows under the four coupling caps: the bias resistors, then the switches with their clamps.
# The series devices and clamps stand mirrored about the shunt.

def key_switch(x, y):
    left = x + 30.0
    bias = Row(left, y + 2.4, [], [("sip", 4.4, 5.0), ("sin", 5.4, 6.0), ("sop", 6.4, 7.0), ("son", 7.4, 8.0)],
               gap=1.0)
    for net in ("sop", "sip", "sin", "son"):
        bias.add(BIAS, ("VSS", net), None)
    bias.close()

    switch = Row(left, bias.y + 8.0 + 0.8 + 4.4, ["KEYON", "KEYOFF"],
                 [("VSS", 0.2, 0.8), ("sip", 1.2, 2.0), ("sin", 2.4, 3.2), ("midp", 3.6, 4.4),
                  ("midn", 4.8, 5.6), ("sop", 6.4, 7.2), ("son", 7.6, 8.4)])
    switch.add(CLAMP, ("VSS", "sop"), "KEYOFF")
    switch.add(CLAMP, ("VSS", "sip"), "KEYOFF")
    switch.add(SERIES, ("midp", "sip", "midp", "sip", "midp"), "KEYON")
    switch.add(SERIES, ("midp", "sop", "midp", "sop", "midp"), "KEYON")
    switch.add(SHUNT, ("midp", "midn", "midp"), "KEYOFF")
    switch.add(SERIES, ("midn", "son", "midn", "son", "midn"), "KEYON")
    switch.add(SERIES, ("midn", "sin", "midn", "sin", "midn"), "KEYON")
    switch.add(CLAMP, ("VSS", "sin"), "KEYOFF")
    switch.add(CLAMP, ("VSS", "son"), "KEYOFF")
    switch.close()

    rows = [bias, switch]
    cap_y = switch.y + 8.4 + 4.0
    caps = {"sip": capacitor(INPUT_CAP, x, cap_y, "mixp", "sip")}
    caps["sin"] = capacitor(INPUT_CAP, caps["sip"][2] + 3.5, cap_y, "mixn", "sin")
    for net, cap in caps.items():
        middle = (cap[0] + cap[2]) / 2 - 1.0
        bottom_plate(net, cap, middle, switch.y + 8.4 + 0.6)
        trunk(net, middle + 0.5, bias.bottom(), switch.y + 11.0, 1.0, rows)
    # The mixer outputs climb beside the input caps to their top plates. mixn crosses over the
    # mixp cap in TopMetal1, clear of its plate.
    mixp, mixn = trunks["mixp"][0], trunks["mixn"][0]
    stack("mixp", mixp[0] - 0.75, caps["sip"][1] + 20.0, mixp[2] + 0.75, caps["sip"][1] + 22.5, "M3", "TM1")
    wire("mixp", "TM1", mixp[0] - 0.75, caps["sip"][1] + 20.0, caps["sip"][0] + 2.0, caps["sip"][1] + 22.5)
    high = caps["sip"][3] + 2.5
    stack("mixn", mixn[0] - 0.75, high, mixn[2] + 0.75, high + 2.5, "M3", "TM1")
    reach = (caps["sin"][0] + caps["sin"][2]) / 2
    wire("mixn", "TM1", mixn[0] - 0.75, high, reach + 1.25, high + 2.5)
    wire("mixn", "TM1", reach - 1.25, caps["sin"][3] - 2.0, reach + 1.25, high + 2.5)

    # The switch outputs leave on Metal4 under the driver caps, at 20 and 18 um.
    right = switch.cursor + 1.0
    trunk("sop", right, bias.bottom(), switch.y + 8.6, 1.0, rows)
    trunk("son", right + 1.6, bias.bottom(), switch.y + 8.6, 1.0, rows)
    wire("sop", "M4", right, 20.0, right + 1.0, 21.0)
    wire("son", "M4", right + 1.6, 18.0, right + 2.6, 19.0)
    trunk("KEYON", x + 25.0, y - 3.0, switch.y, 0.8, rows)
    trunk("KEYOFF", x + 26.5, y - 3.0, switch.y, 0.8, rows)
    trunk("VSS", x + 28.0, y - 3.0, switch.y + 1.0, 1.0, rows)
    return cap_y, caps["sin"][2] + 3.5


# TOP

cells = make_pcells()
right, height = mixer(0.0, 0.0)
cap_y, right = key_switch(right + 2.0, 0.0)
# SUPPLY RAILS
# Metal4 rails under the blocks join every supply trunk, so that no block meets the rest of its
# supply through the substrate alone.
for net, low in (("VSS", -6.0), ("VDD", -9.0)):
    wire(net, "M4", 0.0, low, right, low + 2.0)
    for box in trunks[net]:
        wire(net, "M3", box[0], low, box[2], box[1] + 1.0)
draw_wires()
for port in "LOP LON D DB ENI ENB IMIX VDD VSS KEYON KEYOFF sop son".split():
    box = trunks[port][0]
    label(port, "M3", (box[0] + box[2]) / 2, box[3] - 0.5)
(BUILD / "gds").mkdir(parents=True, exist_ok=True)
library.write_gds(str(BUILD / "gds" / "core.gds"))
print(f"core: {right:.1f} um by {height:.1f} um")
