import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

# While it loads, the kit's library writes and then deletes files of fixed names in the
# temporary folder, so two scripts that load it at once can delete each other's file and
# stop. Each script gives it a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="sg13_dev_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python/pycell4klayout-api/source/python"))
import pya  # noqa: E402,F401  the kit's library code imports pya by name
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = None

# LAYERS
POLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
TM1, TM2 = (126, 0), (134, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)


def start(name):
    global top
    top = layout.create_cell(name)
    return top


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2):
    shape = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(layout.layer(*layer)).insert(shape)


def place(name, params, x, y, mirror=False, rotation=db.Trans.R0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = db.Trans(db.Trans.M90 if mirror else rotation, um(x), um(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


# WIRES AND VIAS
# Buses are as wide as a via pad, so that no notch under 0.21 um forms where a pad sits on one.
# 0.39 um is still not wide metal, which starts above 0.39 um on Metal2 and Metal3.
def wire(layer, points, width=0.39):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, x1 - width / 2, y1 - width / 2, x2 + width / 2, y2 + width / 2)


def span(y, xs):
    """Metal2 bus from the leftmost to the rightmost of xs."""
    wire(M2, [(min(xs), y), (max(xs), y)])


def cut(layer, x, y, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cut_layer, below, above, x, y, size=0.19, pad=0.39):
    cut(cut_layer, x, y, size)
    for layer in (below, above):
        box(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via1(x, y):
    via(VIA1, M1, M2, x, y)


def via2(x, y):
    via(VIA2, M2, M3, x, y)


def via3(x, y):
    via(VIA3, M3, M4, x, y)


def drop(x, y_from, y_to):
    """Metal3 line between two Metal2 buses."""
    via2(x, y_from)
    via2(x, y_to)
    wire(M3, [(x, y_from), (x, y_to)])


def via_stack(x, y, bottom, top_layer, columns=1, rows=1, **cuts):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 1, "vt1_rows": 1}
    params.update(cuts)
    place("via_stack", params, x, y)


# TAP RINGS
# The side bars start 0.4 um clear of the top and bottom bars, so Metal1 bridges each corner.
def ring(kind, x1, y1, x2, y2):
    place(kind, {"w": f"{round(x2 - x1, 3)}u", "l": "1u"}, x1, y1)
    place(kind, {"w": f"{round(x2 - x1, 3)}u", "l": "1u"}, x1, y2 - 1)
    for x in (x1, x2 - 1):
        place(kind, {"w": "1u", "l": f"{round(y2 - y1 - 2.8, 3)}u"}, x, y1 + 1.4)
        box(M1, x + 0.1, y1 + 0.5, x + 0.9, y1 + 2.0)
        box(M1, x + 0.1, y2 - 2.0, x + 0.9, y2 - 0.5)
    if kind == "ntap1":
        box(NWELL, x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)


# The outline of a flush ring, its implant or well included, is the rectangle given, so the
# cell's edge lies exactly on it.
INSET = {"ptap1": 0.03, "ntap1": 0.24}


def flush_ring(kind, x1, y1, x2, y2):
    inset = INSET[kind]
    ring(kind, x1 + inset, y1 + inset, x2 - inset, y2 - inset)


# PORTS
# A port is its shape, the pin shape over it on datatype 2 and the label at its centre on
# datatype 25.
def port(net, x1, y1, x2, y2, layer=M4):
    box(layer, x1, y1, x2, y2)
    box((layer[0], 2), x1, y1, x2, y2)
    centre = db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))
    top.shapes(layout.layer(layer[0], 25)).insert(db.Text(net, centre))


# EDGE PINS
# A leaf's pin is a Metal4 stub from the net's via stack to the cell's edge. Stubs are drawn
# last, each running out to its side of the finished outline, because a tap ring's implant
# lies 0.03 um outside its active.
EDGES = ("left", "bottom", "right", "top")
stubs = []


def edge_pin(net, side, x1, y1, x2, y2):
    stubs.append((net, side, [x1, y1, x2, y2]))


def via_pin(net, side, x, y, width=0.8):
    """Stub from a via pad at (x, y) out to the side given."""
    half = width / 2
    if side in ("left", "right"):
        edge_pin(net, side, x - 0.195, y - half, x + 0.195, y + half)
    else:
        edge_pin(net, side, x - half, y - 0.195, x + half, y + 0.195)


def draw_pins():
    outline = top.dbbox()
    edges = (outline.left, outline.bottom, outline.right, outline.top)
    for net, side, rect in stubs:
        index = EDGES.index(side)
        rect[index] = edges[index]
        port(net, *rect)
    return outline


# MOS DEVICES
# Sizes are width and length in um and fingers, as in the schematic. A device is placed by the
# distance of its inner edge from x = 0, on side +1 (right) or -1 (left, mirrored), so two
# halves can be exact mirror images. The kit's cells put source and drain strips on Metal1 at
# 0.15 um and then every l + 0.38 um, with the gate fingers between them. The gate has no
# contact of its own, so a poly bar with one contact a finger is drawn above or below the
# active area.
def width(size):
    return round(size[2] * (size[1] + 0.38) + 0.3, 3)


def height(size):
    return round(size[0] / size[2], 3)


class Mos:
    def __init__(self, kind, size, inner, y, side=1):
        w, l, ng = size
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, side * inner, y, side < 0)
        pitch = l + 0.38
        self.strips = [side * (inner + 0.15 + k * pitch) for k in range(ng + 1)]
        self.gates = [side * (inner + 0.34 + l / 2 + k * pitch) for k in range(ng)]
        self.bottom, self.top, self.l, self.ng = y, y + height(size), l, ng
        self.outer = inner + width(size)
        self.left, self.right = sorted((side * inner, side * self.outer))

    def even(self):
        return range(0, self.ng + 1, 2)

    def odd(self):
        return range(1, self.ng + 1, 2)

    def gate_bar(self, where):
        yc = self.bottom - 0.39 if where == "bottom" else self.top + 0.39
        left, right = min(self.gates) - self.l / 2, max(self.gates) + self.l / 2
        box(POLY, left, yc - 0.21, right, yc + 0.21)
        for xc in self.gates:
            box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(M1, min(self.gates) - 0.13, yc - 0.13, max(self.gates) + 0.13, yc + 0.13)
        self.bar = yc
        return yc

    def gate_to(self, bus_y, index=0):
        xc = self.gates[index]
        wire(M1, [(xc, self.bar), (xc, bus_y)], 0.26)
        via1(xc, bus_y)
        return xc

    def strip_to(self, index, bus_y, contact=True):
        xc = self.strips[index]
        edge = self.top if bus_y > self.top else self.bottom
        box(M1, xc - 0.08, edge, xc + 0.08, bus_y)
        if contact:
            via1(xc, bus_y)
        return xc

    def extend(self, index, y):
        """Strip drawn on past the active area to y."""
        xc = self.strips[index]
        box(M1, xc - 0.08, min(y, self.bottom), xc + 0.08, max(y, self.top))

    def diode(self, index=-1):
        """Joins the gate bar to a strip."""
        xc, gate = self.strips[index], self.gates[0 if index == 0 else -1]
        self.strip_to(index, self.bar, contact=False)
        box(M1, min(xc - 0.08, gate - 0.13), self.bar - 0.13, max(xc + 0.08, gate + 0.13), self.bar + 0.13)


# CHANNELS
# Each row of devices drains its strips and gates into one channel of horizontal Metal2
# tracks, one track a net. A track is drawn at the end from its leftmost to its rightmost
# tap, and Metal3 lines join the channels.
TRACK_PITCH = 0.9
channels = []


class Channel:
    def __init__(self, base, nets):
        self.y = {net: base + 0.6 + k * TRACK_PITCH for k, net in enumerate(nets)}
        self.taps = {net: [] for net in nets}
        self.top = base + 0.6 + len(nets) * TRACK_PITCH
        channels.append(self)

    def tap(self, net, x):
        self.taps[net].append(x)
        return self.y[net]

    def drop(self, net, x, y_to):
        """Metal3 line from this channel's track to y_to."""
        y = self.tap(net, x)
        via2(x, y)
        wire(M3, [(x, y), (x, y_to)])

    def tie_ring(self, net, kind, x1, x2):
        """Joins a supply track to both sides of its flush ring."""
        for x in (x1 + INSET[kind] + 0.5, x2 - INSET[kind] - 0.5):
            self.tap(net, x)
            via1(x, self.y[net])


def link(net, x, *joined):
    """Metal3 line at x through the tracks of net in the channels given."""
    ys = [channel.tap(net, x) for channel in joined]
    for y in ys:
        via2(x, y)
    wire(M3, [(x, min(ys)), (x, max(ys))])


def draw_tracks():
    for channel in channels:
        for net, taps in channel.taps.items():
            if taps:
                span(channel.y[net], taps)


# A channel device has a single contact on its poly bar. Strips that cross a bar on their way
# to the channel pass over its poly, and where l is too short for a via pad between two
# strips the bar runs on past the active area to a contact of its own on the left side.
class ChannelMos(Mos):
    def __init__(self, kind, w, l, ng, x, y):
        super().__init__(kind, (w, l, ng), x, y)

    def strip(self, index, channel, net):
        xc = self.strips[index]
        y = channel.tap(net, xc)
        edge = self.top if y > self.top else self.bottom
        box(M1, xc - 0.08, min(edge, y), xc + 0.08, max(edge, y))
        via1(xc, y)

    def strips_to(self, channel, nets):
        """Strips 0, 1, 2 ... to the nets given in turn."""
        for index, net in enumerate(nets):
            self.strip(index, channel, net)

    def gate(self, channel, net, where="centre"):
        y = channel.y[net]
        yc = self.top + 0.39 if y > self.top else self.bottom - 0.39
        left, right = min(self.gates) - self.l / 2, max(self.gates) + self.l / 2
        if where == "side":
            xc = self.left - 0.6
            left = xc - 0.2
        else:
            xc = self.gates[self.ng // 2]
        box(POLY, left, yc - 0.21, right, yc + 0.21)
        box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(M1, xc - 0.13, yc - 0.13, xc + 0.13, yc + 0.13)
        channel.tap(net, xc)
        wire(M1, [(xc, yc), (xc, y)], 0.26)
        via1(xc, y)


def row(kind, x, y, channel, devices):
    """Single-finger devices from x rightwards, 1.6 um apart, each (w, l, strips, gate, where)."""
    for w, l, strips, gate, where in devices:
        if where == "side":
            x += 0.9
        device = ChannelMos(kind, w, l, 1, x, y)
        device.strips_to(channel, strips)
        device.gate(channel, gate, where)
        x = device.right + 1.6
    return x
