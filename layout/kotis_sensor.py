import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# LAYERS
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
VIA = {1: (19, 0), 2: (29, 0)}
LABEL, PIN = 25, 2

# SIZES
# Drawn wires are at most 0.3 um wide and every gap between nets is at least 0.3 um, more than the 0.22 um
# (Metal1) and 0.24 um (Metal2 and Metal3) that a wide line needs beside it. No line is 10 um wide.
WIRE = 0.26          # Metal1
WIDE = 0.30          # Metal2, Metal3 and every via pad
CONT_SIZE, VIA_SIZE = 0.16, 0.19
POLY_PAD = 0.30
GRID = 0.005

# RESISTOR ARRAYS
UNIT_LENGTH = 20.0
HEAD = 0.28          # centre of a PCell's contact head beyond the body
TRACK_PITCH = 0.60
FIRST_TRACK = 0.55   # from the outer edge of the heads to the first track
DUMMIES = 2

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("kotis_sensor")


# HELPERS

def box(layer, x1, y1, x2, y2, purpose=None):
    number, datatype = layer
    index = ly.layer(number, datatype if purpose is None else purpose)
    top.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size, height=None):
    x, y = round(x / GRID) * GRID, round(y / GRID) * GRID
    height = height or size
    box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)


def path(level, points, width=None):
    width = width or (WIRE if level == 1 else WIDE)
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(METAL[level], min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def via(x, y, lower, upper):
    for level in range(lower, upper):
        square(VIA[level], x, y, VIA_SIZE)
    # A pad between two vias is taller, for the minimum area of Metal2.
    for level in range(lower, upper + 1):
        square(METAL[level], x, y, WIDE, WIDE if level in (lower, upper) else 0.5)


def label(level, x, y, name):
    square(METAL[level], x, y, WIDE)
    box(METAL[level], x - WIDE / 2, y - WIDE / 2, x + WIDE / 2, y + WIDE / 2, purpose=PIN)
    top.shapes(ly.layer(METAL[level][0], LABEL)).insert(pya.DText(name, pya.DTrans(x, y)))


def place(device, x, y, **params):
    cell = ly.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# MOSFETS
# A PCell finger has its contacted strips at 0.07 to 0.23 um from each side of the active area and its gate
# 0.34 um in.

class Mos:
    def __init__(self, device, x, y, w, l, ng=1):
        self.x, self.y, self.height, self.l, self.ng = x, y, w / ng, l, ng
        self.width = 0.34 * 2 + ng * l + (ng - 1) * 0.38
        place(device, x, y, w=f"{w}u", l=f"{l}u", ng=ng)

    def strip(self, n):
        return self.x + 0.15 + n * (self.l + 0.38)

    def gate(self, n):
        return self.x + 0.34 + n * (self.l + 0.38) + self.l / 2

    def gate_bar(self, below):
        """Poly across every gate beyond the active area, contacted along its length. Returns its centre line."""
        y = self.y - 0.45 if below else self.y + self.height + 0.45
        left, right = self.x + 0.34, self.x + self.width - 0.34
        box(GATPOLY, left, y - 0.15 if below else self.y + self.height + 0.18, right, self.y - 0.18 if below else y + 0.15)
        count = max(1, int((right - left - 0.2) // 0.5))
        for n in range(count):
            square(CONT, left + (right - left) * (n + 0.5) / count, y, CONT_SIZE)
        path(1, [(left + 0.1, y), (right - 0.1, y)])
        return y

    def tie(self, rail_y):
        """A dummy: gate, drain and source on one bar below it, taken down to the tie strip."""
        y = self.gate_bar(below=True)
        first, last = self.strip(0), self.strip(self.ng)
        for x in (first, last):
            path(1, [(x, self.y + self.height / 2), (x, y)], 0.16)
        path(1, [(first, y), (last, y)])
        path(1, [(first, y), (first, rail_y)], 0.16)


# RESISTOR ARRAY
# Units stand side by side. A chain runs through its units in order and alternates between the two rows of
# heads, starting on top. Two heads of one net that are neighbours share a strap of Metal1; any other net gets
# a Metal2 track beyond the heads, reached by a Metal1 stub from each head. Tracks are shared where their
# spans leave a gap.

class Array:
    def __init__(self, x, y, w, pitch, pattern, chains):
        self.x, self.y, self.w, self.pitch = x, y, w, pitch
        self.size = len(pattern) + 2 * DUMMIES
        for n in range(self.size):
            place("rppd", x + n * pitch, y, w=f"{w}u", l=f"{UNIT_LENGTH:g}u", b=0)
        self.heads = {}
        for n in list(range(DUMMIES)) + list(range(self.size - DUMMIES, self.size)):
            self.heads[n, "top"] = self.heads[n, "bottom"] = "vss"
        for letter, (first, last, name) in chains.items():
            units = [n + DUMMIES for n, mark in enumerate(pattern) if mark == letter]
            side = "top"
            self.heads[units[0], side] = first
            for k, (one, other) in enumerate(zip(units, units[1:])):
                side = "bottom" if k % 2 == 0 else "top"
                self.heads[one, side] = self.heads[other, side] = f"{name}{k}"
            self.heads[units[-1], "top" if side == "bottom" else "bottom"] = last
        self.tracks = {"top": {}, "bottom": {}}

    def centre(self, n):
        return self.x + n * self.pitch + self.w / 2

    def head_y(self, side):
        return self.y + UNIT_LENGTH + HEAD if side == "top" else self.y - HEAD

    def track_y(self, side, track):
        offset = HEAD + 0.15 + FIRST_TRACK + track * TRACK_PITCH
        return self.y + UNIT_LENGTH + offset if side == "top" else self.y - offset

    def route(self, side):
        nets = {}
        for (n, where), net in sorted(self.heads.items()):
            if where == side and net != "vss":
                nets.setdefault(net, []).append(n)
        ends = []
        for net, units in sorted(nets.items(), key=lambda item: item[1][0]):
            left, right = self.centre(units[0]), self.centre(units[-1])
            if len(units) == 2 and units[1] - units[0] == 1:
                path(1, [(left, self.head_y(side)), (right, self.head_y(side))], 0.30)
                continue
            # Tracks reach 0.15 um past their end vias to give Metal2 its minimum area.
            track = next((t for t, end in enumerate(ends) if end + 3 * WIDE < left), len(ends))
            ends[track:track + 1] = [right]
            self.tracks[side][net] = track
            y = self.track_y(side, track)
            for n in units:
                path(1, [(self.centre(n), self.head_y(side)), (self.centre(n), y)])
                via(self.centre(n), y, 1, 2)
            path(2, [(left - WIDE / 2, y), (right + WIDE / 2, y)])
        return len(ends)

    def riser(self, net, top_y):
        """Metal3 from a terminal's track up to top_y. Returns its x."""
        n = min(n for (n, side), name in self.heads.items() if name == net and side == "top")
        x, y = self.centre(n), self.track_y("top", self.tracks["top"][net])
        via(x, y, 2, 3)
        path(3, [(x, y), (x, top_y)])
        return x

    def vss(self, rail_y, line_x):
        """Bottom heads of vss down to the rail; top heads of the dummies across to a vertical line at each side."""
        for (n, side), net in self.heads.items():
            if net == "vss" and side == "bottom":
                path(1, [(self.centre(n), self.head_y(side)), (self.centre(n), rail_y)])
        for n, x in zip((DUMMIES - 1, self.size - DUMMIES), line_x):
            path(1, [(self.centre(n), self.head_y("top")), (x, self.head_y("top"))], 0.30)


def pattern(length, marks, letter, other):
    return "".join(letter if n in marks else other for n in range(length))


# FLOORPLAN
# Two arrays side by side above a substrate tie rail, the NMOS row above them on its own tie strip, and the
# PMOS in two wells at the top, each under an N-well tie strip that carries vref. Metal2 runs mostly across
# and Metal3 up.

LEFT_LINE, MIDDLE_LINE, RIGHT_LINE = 1.13, 55.33, 85.43
EDGE_LEFT, EDGE_RIGHT = 0.5, 86.0

# R_FOLD's six units are spread evenly among R_A's thirty, R_S's seven among R_D's twenty-four.
divider = Array(2.0, 0, 1.0, 1.3, pattern(36, {2, 8, 14, 21, 27, 33}, "F", "A"),
                {"A": ("nfold", "node", "ra"), "F": ("nfold", "vref", "rf")})
amplifier = Array(57.0, 0, 0.5, 0.8, pattern(31, {3, 7, 11, 15, 19, 23, 27}, "S", "D"),
                  {"D": ("vsense", "dtop", "rd"), "S": ("src", "vss", "rs")})
below = max(divider.route("bottom"), amplifier.route("bottom"))
above = [array.route("top") for array in (divider, amplifier)]

# SUBSTRATE TIES
rail_y = divider.track_y("bottom", below - 1) - 1.25
place("ptap1", EDGE_LEFT, rail_y - 0.5, w=f"{EDGE_RIGHT - EDGE_LEFT:g}u", l="1u")
yn = max(array.track_y("top", count) for array, count in zip((divider, amplifier), above)) + 3.0
strip_y = yn - 1.5
place("ptap1", EDGE_LEFT, strip_y - 0.5, w=f"{EDGE_RIGHT - EDGE_LEFT:g}u", l="1u")
for x in (LEFT_LINE, MIDDLE_LINE, RIGHT_LINE):
    path(1, [(x, rail_y), (x, strip_y)])
divider.vss(rail_y, (LEFT_LINE, MIDDLE_LINE))
amplifier.vss(rail_y, (MIDDLE_LINE, RIGHT_LINE))

# ROWS
# The inverters stand in columns, PMOS over NMOS on one poly strip, input contact left and output right.
yp = yn + 2.6
y_in, y_out, y_bus = yn + 1.2, yn + 1.9, yp + 1.0
rail_top = yp + 11.1
top_y = rail_top + 1.3


def inverter(x):
    Mos("nmos", x, yn, 0.5, 0.5)
    Mos("pmos", x, yp, 0.5, 0.5)
    box(GATPOLY, x + 0.34, yn + 0.5, x + 0.84, yp)
    box(GATPOLY, x - 0.2, y_in - POLY_PAD / 2, x + 0.34, y_in + POLY_PAD / 2)
    square(CONT, x - 0.05, y_in, CONT_SIZE)
    via(x - 0.05, y_in, 1, 2)
    path(1, [(x + 1.03, yn + 0.25), (x + 1.03, yp + 0.25)], 0.16)
    via(x + 1.03, y_out, 1, 2)
    path(1, [(x + 0.15, yn + 0.25), (x + 0.15, strip_y)], 0.16)
    path(1, [(x + 0.15, yp + 0.25), (x + 0.15, rail_top)], 0.16)
    return x - 0.05, x + 1.03


fold_in, fold_out = inverter(8.0)
en_in, en_out = inverter(11.0)
gate_in, gate_out = inverter(14.0)

fold_switch = Mos("pmos", 2.0, yp, 40, 0.5, ng=4)
header = Mos("pmos", 80.0, yp, 10, 0.5)
for well, (left, right) in ((fold_switch, (1.5, 16.0)), (header, (79.0, 83.0))):
    box(NWELL, left, yp - 0.8, right, rail_top + 0.8)
    place("ntap1", left + 0.5, rail_top - 0.5, w=f"{right - left - 1.0:g}u", l="1u")
    for n in range(0, well.ng + 1, 2):
        path(1, [(well.strip(n), yp + well.height / 2), (well.strip(n), rail_top)], 0.16)

Mos("nmos", 27.72, yn, 0.5, 8.6).tie(strip_y)
triode = Mos("nmos", 38.0, yn, 0.5, 8.6)
follower = Mos("nmos", 49.0, yn, 4.33, 4.0)
Mos("nmos", 54.68, yn, 4.33, 4.0).tie(strip_y)
path(1, [(triode.strip(0), yn + 0.25), (triode.strip(0), strip_y)], 0.16)

# NETS
x = divider.riser("nfold", yp + 5)
via(x, yp + 5, 2, 3)
for n in (1, 3):
    via(fold_switch.strip(n), yp + 5, 1, 2)
path(2, [(fold_switch.strip(1), yp + 5), (x, yp + 5)])

gate_y = fold_switch.gate_bar(below=True)
via(fold_out, y_out, 1, 2)
via(4.0, gate_y, 1, 2)
path(2, [(fold_out, y_out), (4.0, y_out), (4.0, gate_y)])

header_gate = header.gate_bar(below=True)
via(header.gate(0), header_gate, 1, 2)
path(2, [(en_out, y_out), (13.3, y_out), (13.3, y_in), (gate_in, y_in)])
path(2, [(en_out, y_out), (en_out, y_bus), (header.gate(0), y_bus), (header.gate(0), header_gate)])

gate1_y = triode.gate_bar(below=False)
via(42.0, gate1_y, 1, 2)
path(2, [(gate_out, y_out), (42.0, y_out), (42.0, gate1_y)])

node_y = follower.gate_bar(below=False)
x = divider.riser("node", node_y)
via(x, node_y, 1, 3)
via(triode.strip(1), yn + 0.25, 1, 2)
via(x, yn + 0.25, 2, 3)
path(2, [(triode.strip(1), yn + 0.25), (x, yn + 0.25)])

x = amplifier.riser("src", yn + 2.0)
via(x, yn + 2.0, 2, 3)
via(follower.strip(0), yn + 2.0, 1, 2)
path(2, [(follower.strip(0), yn + 2.0), (x, yn + 2.0)])

vsense_x = amplifier.riser("vsense", yn + 3.0)
via(vsense_x, yn + 3.0, 2, 3)
via(follower.strip(1), yn + 3.0, 1, 2)
path(2, [(follower.strip(1), yn + 3.0), (vsense_x, yn + 3.0)])

x = amplifier.riser("dtop", yp + 5)
via(x, yp + 5, 2, 3)
via(header.strip(1), yp + 5, 1, 2)
path(2, [(header.strip(1), yp + 5), (x, yp + 5)])

x = divider.riser("vref", rail_top)
via(x, rail_top, 2, 3)
path(2, [(2.5, rail_top), (82.5, rail_top)])
for x in (3.0, 9.0, 15.0, 80.0, 82.0):
    via(x, rail_top, 1, 2)

for x in (fold_in, en_in):
    via(x, y_in, 1, 3)
    path(3, [(x, y_in), (x, top_y)])

# PORTS
label(1, 40.0, rail_y, "vss")
label(2, 30.0, rail_top, "vref")
label(3, en_in, top_y, "en")
label(3, fold_in, top_y, "fold")
label(2, (follower.strip(1) + vsense_x) / 2, yn + 3.0, "vsense")

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
ly.write(sys.argv[1])
