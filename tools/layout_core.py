#!/usr/bin/env python3
"""Draws the Gazmit core (mixer, key switch, driver) from kit PCells into build/gds/core.gds."""
import math
import os
import subprocess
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
turned = set()


def device(pcell, turn=0, **params):
    """A kit device by its PCell; a turned one (a long resistor) lies along the row."""
    name = pcell + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if turn:
        name += "_turned"
        turned.add(name)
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
    # The kit's PCell library writes its preprocessed modules under the temporary folder by
    # fixed names, so two KLayout runs at once (a fault copy, the crossings) would race there.
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT), TMPDIR=str(scratch))
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tools" / "pcells.py"), "-rd", f"request={request}"],
                   check=True, env=environment)
    cells = {}
    for name in requests:
        source = gdstk.read_gds(str(folder / (name + ".gds")))
        cell = [c for c in source.cells if c.name == name][0]
        if name in turned:
            cell.name = name + "_upright"
            upright, cell = cell, gdstk.Cell(name)
            cell.add(gdstk.Reference(upright, rotation=math.pi / 2))
            cell.flatten()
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
# area and drops in Metal1 to its own strap under the row. A tie strip closes the row, and a row
# whose tall devices stand far above that strip takes a second one over it.

class Row:
    def __init__(self, x, y, gates, straps, tie="VSS", gap=0.6, above=None):
        self.x, self.y, self.cursor, self.gap = x, y, x, gap
        self.gate_nets, self.strap_list, self.tie = gates, straps, tie
        self.straps = []
        # The second tie strip has its top this far above the baseline, and the tie net's own
        # stripes rise into it.
        self.above = above

    def add(self, name, nets, gate, tie=False):
        cell = cells[name]
        active = boxes(cell, ACTIV)
        # A turned resistor's contact heads stand beyond its body, so it is placed by its outline.
        body = [sum(cell.bounding_box(), ())] if cell.name in turned else boxes(cell, (128, 0)) or active
        left = min(b[0] for b in body)
        dx, dy = self.cursor - left, self.y
        top.add(gdstk.Reference(cell, (dx, dy)))
        stripes = [(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in boxes(cell, METALS["M1"])]
        if cell.name in turned:
            for stripe, net in zip(sorted(stripes), nets):
                self.rise(net, stripe[0], stripe[2], stripe[1])
        elif cell.name.startswith("rppd"):
            self.resistor(stripes, nets)
        else:
            gates = [(b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy) for b in boxes(cell, GATPOLY)]
            self.mos(stripes, gates, nets, gate, tie)
        self.cursor += max(b[2] for b in body) - left + self.gap

    def strap_y(self, net):
        spans = [(self.y + y0, self.y + y1) for strap_net, y0, y1 in self.strap_list if strap_net == net]
        if self.above is not None and net == self.tie:
            spans.append((self.y + self.above - 0.97, self.y + self.above - 0.03))  # its Metal1
        return spans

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

    def close(self):
        right = self.cursor - self.gap
        for net, y0, y1 in self.strap_list:
            self.straps.append((net, wire(net, "M2", self.x, self.y + y0, right, self.y + y1)))
        for net in self.gate_nets:
            y0, y1 = self.gate_y(net)
            self.straps.append((net, wire(net, "M2", self.x, y0, right, y1)))

        self.tie_strip(self.y - 1.4 - len(self.gate_nets))
        if self.above is not None:
            self.tie_strip(self.y + self.above, 0.03)

    def tie_strip(self, y0, inset=0.15):
        """Taps of the tie net in a strip whose top edge is at y0, under a strap of their own. The
        strip's Metal1 stands inset from its edges; the upper strip's spans the taps' own Metal1
        (inset 0.03), so that the stripes that rise into it leave no notch."""
        right = self.cursor - self.gap
        name, width, pitch = (PTAP, 4.0, 4.6) if self.tie == "VSS" else (NTAP, 2.0, 12.0)
        count = max(1, int((right - self.x + 0.6) // pitch))
        spots = [self.x + index * pitch for index in range(count)]
        if self.tie == "VSS" and spots[-1] + width < right - 0.1:
            spots.append(max(right - width, spots[-1] + pitch))
        for spot in spots:
            top.add(gdstk.Reference(cells[name], (spot, y0 - 1.0)))
        stop = spots[-1] + width
        wire(self.tie, "M1", self.x + 0.2, y0 - 1.0 + inset, stop - 0.2, y0 - inset)
        self.straps.append((self.tie, wire(self.tie, "M2", self.x, y0 - 1.0, max(right, stop), y0)))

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


def channel(nets, x, y0, y1, rows, wide=("VSS", "VDD")):
    """Trunks side by side from x, 3 um wide for the supply and tail currents, else 0.8 um."""
    for net in nets:
        width = 3.0 if net in wide else 0.8
        trunk(net, x, y0, y1, width, rows)
        x += width + 0.6
    return x


# DEVICES
QUAD = device("nmos", w=32, l=0.13, ng=2)
SWITCH = device("nmos", w=48, l=0.13, ng=3)
QUAD_DUMMY = device("nmos", w=16, l=0.13, ng=1)
TAIL_FINGERS = 68
TAIL = device("nmos", w=3 * TAIL_FINGERS, l=0.13, ng=TAIL_FINGERS)
MIRROR = device("nmos", w=3, l=0.13, ng=1)
SMALL_N = device("nmos", w=1, l=0.13, ng=1)
SMALL_P = device("pmos", w=1, l=0.13, ng=1)
LOAD = device("rppd", w=4, l=2.5)
SERIES = device("nmos", w=24, l=0.13, ng=4)
SHUNT = device("nmos", w=8, l=0.13, ng=2)
CLAMP = device("nmos", w=2, l=0.13, ng=1)
BIAS = device("rppd", w=0.5, l=3.6)
INPUT_CAP = device("cmim", w=35.6, l=35.6)
GATE_CAP = device("cmim", w=29.4, l=29.4)
BLOCK_CAP = device("cmim", w=61, l=61)
DRIVE_N = device("nmos", w=120, l=0.13, ng=24)
DRIVE_P = device("pmos", w=160, l=0.13, ng=32)
SOURCE_P = device("pmos", w=60, l=0.3, ng=8)
INPUT_N = device("nmos", w=6, l=0.3, ng=2)
MIRROR_N = device("nmos", w=9, l=0.3, ng=3)
REPLICA_N = device("nmos", w=4.8, l=0.13, ng=1)
REPLICA_P = device("pmos", w=5, l=0.13, ng=1)
SENSE_N = device("nmos", w=1.5, l=0.13, ng=1)
SENSE_P = device("pmos", w=2, l=0.3, ng=1)
KICK_N = device("nmos", w=20, l=0.13, ng=2)
WIDE_N = device("nmos", w=2, l=0.13, ng=1)
WIDE_P = device("pmos", w=2, l=0.13, ng=1)
GATE_BIAS = device("rppd", w=0.5, l=1.2)
SINK_N = device("nmos", w=7, l=0.3, ng=2)
LINK_N = device("nmos", w=8, l=0.13, ng=1)
SWITCH_N = device("nmos", w=4, l=0.13, ng=1)
WEAK_N = device("nmos", w=0.6, l=0.13, ng=1)
DELAY_CAP = device("nmos", w=15, l=2, ng=1)
LOAD_N = device("nmos", w=16, l=1, ng=2)
KICK_SUPPLY = device("pmos", w=24, l=0.13, ng=4)
DETECT_P = device("pmos", w=4, l=0.13, ng=1)
TAIL_P = device("pmos", w=40, l=0.3, ng=8)
PAIR_P = device("pmos", w=16, l=0.5, ng=4)
SENSE_TOP = device("rppd", w=0.5, l=9.4, turn=1)
SENSE_BOTTOM = device("rppd", w=0.5, l=19, turn=1)
REFERENCE_BOTTOM = device("rppd", w=0.5, l=38.5, turn=1)
REFERENCE_TOP = device("rppd", w=0.5, l=77.3, turn=1)
DELAY_R = device("rppd", w=0.5, l=39.7, turn=1)


def nwell(row, top_y):
    """One well and one pSD over a PMOS row, so that the devices' own pieces never leave a notch."""
    rect(NWELL, row.x - 0.6, row.bottom() - 0.4, row.cursor - row.gap + 0.6, row.y + top_y)
    rect(PSD, row.x - 0.18, row.y - 0.3, row.cursor - row.gap + 0.18, row.y + top_y - 0.1)


# MIXER
# Rows from the bottom: sleep holds, tail mirror, LO pair, data quad, loads. Inputs and supplies
# come in on trunks at the left, the outputs leave on trunks at the right.

def mixer(x, y):
    left = x + 33.0
    holds = Row(left, y + 3.4, ["ENI"], [("VDD", 1.6, 2.2), ("srcp", 2.8, 3.4), ("tail", 4.0, 4.6),
                                          ("srcn", 5.2, 5.8), ("VDD", 6.4, 7.0)], tie="VDD")
    holds.add(SMALL_P, ("VDD", "srcp"), "ENI")
    holds.add(SMALL_P, ("VDD", "srcn"), "ENI")
    holds.add(SMALL_P, ("VDD", "tail"), "ENI")
    holds.close()
    nwell(holds, 1.4)

    base = holds.y + 7.0 + 0.8 + 4.4
    tail = Row(left, base, ["IMIX", "ENB"], [("VSS", 0.2, 1.2), ("tail", 1.8, 2.8), ("IMIX", 3.6, 4.2),
                                             ("tail", 4.8, 6.8), ("VSS", 7.4, 9.4)])
    tail.add(SMALL_N, ("VSS", "IMIX"), "ENB")
    tail.add(MIRROR, ("VSS", "IMIX"), "IMIX")
    tail.add(TAIL, ["VSS", "tail"] * (TAIL_FINGERS // 2) + ["VSS"], "IMIX")
    tail.close()

    base = tail.y + 9.4 + 0.8 + 4.4
    lo = Row(left, base, ["LOP", "LON"], [("tail", 0.5, 3.5), ("srcp", 5.0, 7.0), ("srcn", 9.0, 11.0),
                                          ("tail", 12.5, 15.5)])
    lo.add(QUAD_DUMMY, None, "VSS", tie=True)
    # Each unit has an odd finger count, so the right half takes its stripes in reverse and the
    # row stays mirror symmetric.
    for gate, drain, flip in (("LOP", "srcp", False), ("LON", "srcn", False), ("LON", "srcn", True),
                              ("LOP", "srcp", True)):
        nets = ("tail", drain, "tail", drain)
        lo.add(SWITCH, nets[::-1] if flip else nets, gate)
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
    # The LO and source trunks sit mirrored about the tail, between grounded trunks, so that both
    # LO phases see the same neighbours and neither passes next to the data.
    bottom, height = holds.bottom(), loads.y + 5.4 - holds.bottom()
    nets = ["VSS", "VDD", "D", "DB", "IMIX", "ENB", "ENI", "VSS", "LOP", "srcp", "tail", "srcn", "LON", "VSS"]
    channel(nets, x + 0.5, bottom, bottom + height, rows, wide=("VSS", "VDD", "tail"))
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
# Two rows under the input coupling caps: the bias resistors, then the switches with their clamps.
# The series devices and clamps stand mirrored about the shunt. Grounded straps separate the
# switch inputs from its outputs, because a femtofarad between them sets the off-state leak.

def key_switch(x, y):
    left = x + 30.0
    bias = Row(left, y + 2.4, [], [("sop", 4.4, 5.0), ("son", 5.4, 6.0), ("VSS", 6.4, 7.4), ("sip", 7.8, 8.4),
                                   ("sin", 8.8, 9.4)], gap=1.0)
    for net in ("sop", "sip", "sin", "son"):
        bias.add(BIAS, ("VSS", net), None)
    bias.close()

    switch = Row(left, bias.y + 9.4 + 0.8 + 4.4, ["KEYON", "KEYOFF"],
                 [("sip", 0.2, 1.0), ("sin", 1.4, 2.2), ("VSS", 2.6, 3.2), ("midp", 3.6, 4.4),
                  ("midn", 4.8, 5.6), ("VSS", 6.0, 6.6), ("sop", 7.0, 7.8), ("son", 8.2, 9.0)])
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
    cap_y = switch.y + 9.0 + 4.0
    caps = {"sip": capacitor(INPUT_CAP, x, cap_y, "mixp", "sip")}
    caps["sin"] = capacitor(INPUT_CAP, caps["sip"][2] + 3.5, cap_y, "mixn", "sin")
    for net, cap in caps.items():
        middle = (cap[0] + cap[2]) / 2 - 1.0
        bottom_plate(net, cap, middle, switch.y + 9.0 + 0.6)
        trunk(net, middle + 0.5, bias.bottom(), switch.y + 11.6, 1.0, rows)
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

    # The switch outputs leave on Metal4 under the driver caps, clear of the sin straps.
    right = switch.cursor + 1.0
    trunk("sop", right, bias.bottom(), switch.y + 9.2, 1.0, rows)
    trunk("son", right + 1.6, bias.bottom(), switch.y + 9.2, 1.0, rows)
    wire("sop", "M4", right, 20.0, right + 1.0, 21.0)
    wire("son", "M4", right + 1.6, 22.6, right + 2.6, 23.6)
    trunk("KEYON", x + 25.0, y - 3.0, switch.y, 0.8, rows)
    trunk("KEYOFF", x + 26.5, y - 3.0, switch.y, 0.8, rows)
    trunk("VSS", x + 28.0, y - 3.0, switch.y + 7.0, 1.0, rows)
    return cap_y, caps["sin"][2] + 3.5


# DRIVER
# Rows from the top, under the gate coupling caps: the current-reuse pair (PMOS main and dummy,
# then NMOS main and dummy), the gate bias resistors with the drain load, and the start-up row.
# The output block is the last cap of the cap row.

def fingers(source, drain, count):
    return [source, drain] * count + [source]


def driver(x, cap_y):
    caps = {}
    cap_x = x
    for net, top_net, gap in (("gnp", "sop", 5.0), ("gpp", "sop", 3.5), ("gpn", "son", 5.0), ("gnn", "son", 8.0)):
        caps[net] = capacitor(GATE_CAP, cap_x, cap_y, top_net, net)
        cap_x = caps[net][2] + gap
    output = capacitor(BLOCK_CAP, cap_x, cap_y, "dp", "RFOUT")

    left = (caps["gpp"][0] + caps["gpn"][2]) / 2 - 17.0
    pair_p = Row(left, 15.0, ["gpp", "gpn"], [("VDD", 0.3, 1.8), ("dp", 2.6, 4.6), ("VDD", 5.4, 7.4)], tie="VDD")
    pair_p.add(DRIVE_P, fingers("VDD", "dp", 16), "gpp")
    pair_p.add(DRIVE_P, ["VDD"] * 33, "gpn")
    pair_p.close()
    nwell(pair_p, 5.4)

    pair_n = Row(left, pair_p.bottom() - 2.0 - 7.4, ["gnp", "gnn"],
                 [("VSS", 0.3, 1.8), ("dp", 2.6, 4.6), ("VSS", 5.4, 7.4)])
    pair_n.add(DRIVE_N, fingers("VSS", "dp", 12), "gnp")
    pair_n.add(DRIVE_N, ["VSS"] * 25, "gnn")
    pair_n.close()

    # The sense resistor lies along the row, from dp out to the FBO port.
    loads = Row(left, pair_n.bottom() - 2.0 - 8.4, ["rep", "pb"],
                [("FBO", 2.0, 2.6), ("gnp", 3.2, 3.8), ("gnn", 4.2, 4.8), ("gpp", 5.2, 5.8), ("gpn", 6.2, 6.8),
                 ("dp", 7.2, 8.4)], gap=1.0)
    loads.add(GATE_BIAS, ("rep", "gnp"), None)
    loads.add(GATE_BIAS, ("rep", "gnn"), None)
    loads.add(GATE_BIAS, ("pb", "gpp"), None)
    loads.add(GATE_BIAS, ("pb", "gpn"), None)
    loads.add(SENSE_TOP, ("FBO", "dp"), None)
    loads.close()

    start = Row(left, loads.bottom() - 2.0 - 10.7, ["ENB", "kick"],
                [("VSS", 0.3, 0.9), ("gpp", 1.3, 1.9), ("gpn", 2.3, 2.9), ("gnp", 7.3, 8.1), ("gnn", 8.5, 9.3),
                 ("kvdd", 9.7, 10.7)])
    start.add(SMALL_N, ("VSS", "gpp"), "ENB")
    start.add(SMALL_N, ("VSS", "gpn"), "ENB")
    start.add(KICK_N, ("gnp", "kvdd", "gnp"), "kick")
    start.add(KICK_N, ("gnn", "kvdd", "gnn"), "kick")
    start.close()

    # The bias and preset sources stand in a second column under the output cap, and the
    # kick's latch, the preset timer and the bias amplifier in a third beside it, each with a
    # channel of its own. Nets that the columns share are linked in Metal4 at 0 to 8 um.
    beside = output[0] + 19.0
    bias = Row(beside, 2.0, ["IDRV", "rep", "ENB", "preset"],
               [("VSS", 0.3, 1.0), ("linkm", 4.4, 5.0), ("IDRV", 5.4, 6.0), ("pg", 6.4, 7.0), ("sinks", 7.4, 8.0),
                ("prep", 8.4, 9.0), ("rep", 9.4, 10.0), ("sense", 10.4, 11.0), ("pb", 11.4, 12.0)])
    bias.add(SMALL_N, ("VSS", "IDRV"), "ENB")
    bias.add(INPUT_N, fingers("VSS", "IDRV", 1), "IDRV")
    bias.add(MIRROR_N, ["VSS", "pg", "VSS", "pg"], "IDRV")
    bias.add(SINK_N, ("sinks", "prep", "sinks"), "IDRV")
    bias.add(SWITCH_N, ("VSS", "sinks"), "preset")
    bias.add(REPLICA_N, ("VSS", "rep"), "rep")
    bias.add(WIDE_N, ("VSS", "rep"), "ENB")
    bias.add(SENSE_N, ("VSS", "sense"), "rep")
    bias.add(LINK_N, ("prep", "linkm"), "preset")
    bias.add(LINK_N, ("linkm", "pb"), "preset")
    bias.close()

    source = Row(beside, bias.bottom() - 2.0 - 7.7, ["pg", "prep", "ENI"],
                 [("VDD", 0.3, 1.3), ("pg", 1.7, 2.5), ("rep", 2.9, 3.7), ("prep", 4.1, 4.7), ("sense", 5.1, 5.7),
                  ("VDD", 6.1, 7.1)], tie="VDD")
    source.add(SOURCE_P, fingers("VDD", "pg", 4), "pg")
    source.add(SOURCE_P, fingers("VDD", "rep", 4), "pg")
    source.add(REPLICA_P, ("VDD", "prep"), "prep")
    source.add(SMALL_P, ("VDD", "pg"), "ENI")
    source.add(SENSE_P, ("VDD", "sense"), "pg")
    source.add(SMALL_P, ("VDD", "sense"), "ENI")
    source.close()
    nwell(source, 7.9)

    third = max(bias.cursor, source.cursor) + 36.0
    # Under ten gate straps the row's tie strip lies 26 um below the top of the delay capacitor's
    # 15 um finger, beyond the 20 um from a substrate tie that LU.b allows. A second strip 1 um
    # above that finger serves the top of the row.
    logic_n = Row(third, 2.0, ["sense", "sense_b", "done", "done_b", "ENB", "ENI", "pdl", "pdlb", "pdlc", "amir"],
                  [("VSS", 0.3, 1.0), ("sense_b", 1.6, 2.2), ("done", 2.6, 3.2), ("done_b", 3.6, 4.2),
                   ("kick", 4.6, 5.2), ("pdl", 5.6, 6.2), ("pdlb", 6.6, 7.2), ("pdlc", 7.6, 8.2),
                   ("preset", 8.6, 9.2), ("sensb", 9.6, 10.2), ("refb", 10.6, 11.2), ("amir", 11.6, 12.2),
                   ("pb", 12.6, 13.2), ("VSS", 13.6, 14.6)], above=17.0)
    logic_n.add(SMALL_N, ("VSS", "sense_b"), "sense")
    logic_n.add(SMALL_N, ("VSS", "done"), "ENB")
    logic_n.add(SMALL_N, ("VSS", "done"), "done_b")
    logic_n.add(SMALL_N, ("VSS", "done_b"), "sense_b")
    logic_n.add(SMALL_N, ("VSS", "done_b"), "done")
    logic_n.add(WIDE_N, ("VSS", "kick"), "done")
    logic_n.add(WIDE_N, ("VSS", "kick"), "ENB")
    logic_n.add(SMALL_N, ("VSS", "pdl"), "ENB")
    logic_n.add(DELAY_CAP, ("VSS", "VSS"), "pdl")
    logic_n.add(WEAK_N, ("VSS", "pdlb"), "pdl")
    logic_n.add(SMALL_N, ("VSS", "pdlc"), "pdlb")
    logic_n.add(SMALL_N, ("VSS", "preset"), "pdlc")
    logic_n.add(SMALL_N, ("VSS", "preset"), "ENB")
    logic_n.add(SMALL_N, ("VSS", "sensb"), "ENI")
    logic_n.add(SMALL_N, ("VSS", "refb"), "ENI")
    logic_n.add(LOAD_N, ("VSS", "amir", "VSS"), "amir")
    logic_n.add(LOAD_N, ("VSS", "pb", "VSS"), "amir")
    logic_n.close()

    logic_p = Row(third, logic_n.bottom() - 2.0 - 16.7,
                  ["sense", "done", "done_b", "sense_b", "ENB", "pdl", "pdlb", "pdlc", "pg", "FBI", "ref"],
                  [("VDD", 0.3, 1.3), ("sense_b", 1.7, 2.3), ("lat1", 2.7, 3.3), ("done", 3.7, 4.3),
                   ("lat2", 4.7, 5.3), ("done_b", 5.7, 6.3), ("lat3", 6.7, 7.3), ("kick", 7.7, 8.3),
                   ("pdlb", 8.7, 9.3), ("pdlc", 9.7, 10.3), ("pr1", 10.7, 11.3), ("preset", 11.7, 12.3),
                   ("atail", 12.7, 13.3), ("amir", 13.7, 14.3), ("pb", 14.7, 15.3), ("kvdd", 15.7, 16.3)], tie="VDD")
    logic_p.add(SMALL_P, ("VDD", "sense_b"), "sense")
    logic_p.add(WIDE_P, ("VDD", "lat1"), "done_b")
    logic_p.add(WIDE_P, ("lat1", "done"), "ENB")
    logic_p.add(WIDE_P, ("VDD", "lat2"), "done")
    logic_p.add(WIDE_P, ("lat2", "done_b"), "sense_b")
    logic_p.add(DETECT_P, ("VDD", "lat3"), "ENB")
    logic_p.add(DETECT_P, ("lat3", "kick"), "done")
    logic_p.add(DETECT_P, ("VDD", "pdlb"), "pdl")
    logic_p.add(SMALL_P, ("VDD", "pdlc"), "pdlb")
    logic_p.add(WIDE_P, ("VDD", "pr1"), "ENB")
    logic_p.add(WIDE_P, ("pr1", "preset"), "pdlc")
    logic_p.add(KICK_SUPPLY, fingers("VDD", "kvdd", 2), "ENB")
    logic_p.add(TAIL_P, fingers("VDD", "atail", 4), "pg")
    logic_p.add(PAIR_P, fingers("atail", "amir", 2), "FBI")
    logic_p.add(PAIR_P, fingers("atail", "pb", 2), "ref")
    logic_p.close()
    nwell(logic_p, 16.5)

    dividers = Row(third, logic_p.bottom() - 2.0 - 7.6, [],
                   [("FBI", 1.6, 2.2), ("sensb", 2.6, 3.2), ("VDD", 3.6, 4.2), ("ref", 4.6, 5.2), ("refb", 5.6, 6.2),
                    ("ENI", 6.6, 7.2), ("pdl", 7.6, 8.2)], gap=1.0)
    dividers.add(SENSE_BOTTOM, ("sensb", "FBI"), None)
    dividers.add(REFERENCE_TOP, ("ref", "VDD"), None)
    dividers.add(REFERENCE_BOTTOM, ("refb", "ref"), None)
    dividers.add(DELAY_R, ("pdl", "ENI"), None)
    dividers.close()

    column = [pair_p, pair_n, loads, start]
    second = [bias, source]
    thirds = [logic_n, logic_p, dividers]
    rows = column + second + thirds
    bottom = min(start.bottom(), source.bottom(), dividers.bottom())
    shared = ["rep", "pb", "kick", "sense", "preset", "pg", "kvdd"]
    channel(["VSS", "VDD", "ENI", "ENB", "FBO", "rep", "pb", "kick", "kvdd"], left - 20.5, start.bottom(), pair_p.y + 7.6,
            column)
    channel(["VSS", "VDD", "ENI", "ENB", "IDRV", "rep", "pb", "sense", "preset", "pg", "prep"], output[0] - 3.0,
            source.bottom(), bias.y + 12.2, second)
    channel(["VSS", "VDD", "ENI", "ENB", "FBI", "pb", "kick", "sense", "preset", "pg", "pdl", "sensb", "refb",
             "sense_b", "done", "done_b", "pdlb", "pdlc", "amir", "ref", "kvdd"], third - 34.5, dividers.bottom(),
            logic_n.y + 14.6, thirds)
    for index, net in enumerate(shared):
        first, last = trunks[net][0], trunks[net][-1]
        wire(net, "M4", first[0], 1.2 * index, last[2], 1.2 * index + 0.8)

    # Gate caps: bottom plates drop to the rows, and each phase's top plates are bridged in
    # TopMetal1 over the stack that brings the switch output up from Metal4.
    for net, offset in (("gnp", 14.0), ("gpp", 20.0), ("gpn", 3.0), ("gnn", 3.0)):
        cap = caps[net]
        bottom_plate(net, cap, cap[0] + offset, cap[1] - 3.4)
        trunk(net, cap[0] + offset + 0.5, start.y, cap[1] - 1.4, 1.0, rows)
    for net, first, second, level in (("sop", "gnp", "gpp", 20.0), ("son", "gpn", "gnn", 22.6)):
        middle = (caps[first][2] + caps[second][0]) / 2
        wire(net, "M4", trunks[net][0][0], level, middle + 1.1, level + 1.0)
        stack(net, middle - 1.1, level, middle + 1.1, level + 2.2, "M4", "TM1")
        wire(net, "TM1", caps[first][2] - 1.0, level, caps[second][0] + 1.0, cap_y + 5.0)

    # Output: both drains climb one wide trunk, cross under the caps in Metal4 and rise
    # beside the output cap onto its top plate. RFOUT is the bottom plate.
    right = max(row.cursor for row in column)
    trunk("dp", right + 0.5, loads.y + 7.2, pair_p.y + 4.8, 3.0, rows)
    wire("dp", "M4", right + 0.5, 14.5, output[0] - 3.0, 17.5)
    stack("dp", output[0] - 6.0, 14.5, output[0] - 3.0, 17.5, "M4", "TM1")
    wire("dp", "TM1", output[0] - 6.0, 14.5, output[0] - 3.0, cap_y + 6.0)
    wire("dp", "TM1", output[0] - 6.0, cap_y + 3.0, output[0] + 3.0, cap_y + 6.0)
    wire("RFOUT", "M5", output[2], cap_y + 20.0, output[2] + 8.0, cap_y + 24.0)
    label("RFOUT", "M5", output[2] + 4.0, cap_y + 22.0)
    return max(output[2] + 8.0, max(row.cursor for row in thirds) + 2.0), bottom


# TOP

cells = make_pcells()
right, _ = mixer(0.0, 0.0)
cap_y, right = key_switch(right + 2.0, 0.0)
# The input and gate caps stand 25 um apart. With 8 um between their facing plates the
# off-state ratio fell from 53 to 44 dB at tt.
right, low = driver(right + 22.0, cap_y)

# SUPPLY RAILS
# Metal4 rails under the blocks join every supply trunk, so that no block meets the rest of its
# supply through the substrate alone.
for net, rail, width in (("VSS", low - 8.0, 4.0), ("VDD", low - 13.0, 4.0), ("ENI", low - 16.0, 2.0),
                         ("ENB", low - 19.0, 2.0)):
    wire(net, "M4", 0.0, rail, right, rail + width)
    for box in trunks[net]:
        wire(net, "M3", box[0], rail, box[2], box[1] + 1.0)
draw_wires()

# PORTS
for port in "LOP LON D DB KEYON KEYOFF ENI ENB IMIX IDRV FBO FBI VDD VSS".split():
    box = trunks[port][0]
    label(port, "M3", (box[0] + box[2]) / 2, box[3] - 0.5)
(BUILD / "gds").mkdir(parents=True, exist_ok=True)
library.write_gds(str(BUILD / "gds" / "core.gds"))
(x0, y0), (x1, y1) = top.bounding_box()
print(f"core: {x1 - x0:.1f} um by {y1 - y0:.1f} um")
