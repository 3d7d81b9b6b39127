import sys

import klayout.db as db

from drawing import box, layout, place, start

start("ref_amp")

POLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
M1, M2, M3, M4 = (8, 0), (10, 0), (30, 0), (50, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)
TRACK_PITCH = 0.9


def wire(layer, points, width=0.39):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, x1 - width / 2, y1 - width / 2, x2 + width / 2, y2 + width / 2)


def via(cut, below, above, x, y, size=0.19, pad=0.39):
    box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for layer in (below, above):
        box(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def via1(x, y):
    via(VIA1, M1, M2, x, y)


def via2(x, y):
    via(VIA2, M2, M3, x, y)


def via3(x, y):
    via(VIA3, M3, M4, x, y)


# CHANNELS
# Each row of devices drains its strips and gates into one channel of horizontal Metal2
# tracks, one track a net. A track is drawn at the end from its leftmost to its rightmost
# tap, and Metal3 lines join the channels.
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


channels = []


def link(net, x, *joined):
    """Metal3 line at x through the tracks of net in the channels given."""
    ys = [channel.tap(net, x) for channel in joined]
    for y in ys:
        via2(x, y)
    wire(M3, [(x, min(ys)), (x, max(ys))])


# MOS DEVICES
# The kit's cells put source and drain strips on Metal1 at 0.15 um and then every l + 0.38 um,
# with the gate fingers between them. The gate has no contact of its own, so a poly bar is
# drawn on one side. Strips that cross a bar on their way to the channel pass over its poly,
# and where l is too short for a via pad between two strips the bar runs on past the active
# area to a contact of its own on the left side.
class Mos:
    def __init__(self, kind, w, l, ng, x, y):
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
        pitch = l + 0.38
        self.x, self.l, self.ng = x, l, ng
        self.strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        self.gates = [x + 0.34 + l / 2 + k * pitch for k in range(ng)]
        self.bottom, self.top = y, y + w / ng
        self.right = x + ng * pitch + 0.3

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
            xc = self.x - 0.6
            left = xc - 0.2
        else:
            xc = self.gates[self.ng // 2]
        box(POLY, left, yc - 0.21, right, yc + 0.21)
        box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(M1, xc - 0.13, yc - 0.13, xc + 0.13, yc + 0.13)
        channel.tap(net, xc)
        wire(M1, [(xc, yc), (xc, y)], 0.26)
        via1(xc, y)


# The ring's outline, its implant or well included, is the rectangle given, so the cell's
# edge lies exactly on it.
INSET = {"ptap1": 0.03, "ntap1": 0.24}


def ring(kind, x1, y1, x2, y2):
    if kind == "ntap1":
        box(NWELL, x1, y1, x2, y2)
    inset = INSET[kind]
    x1, y1, x2, y2 = x1 + inset, y1 + inset, x2 - inset, y2 - inset
    place(kind, {"w": f"{round(x2 - x1, 3)}u", "l": "1u"}, x1, y1)
    place(kind, {"w": f"{round(x2 - x1, 3)}u", "l": "1u"}, x1, y2 - 1)
    for x in (x1, x2 - 1):
        place(kind, {"w": "1u", "l": f"{round(y2 - y1 - 2.8, 3)}u"}, x, y1 + 1.4)
        box(M1, x + 0.1, y1 + 0.5, x + 0.9, y1 + 2.0)
        box(M1, x + 0.1, y2 - 2.0, x + 0.9, y2 - 0.5)


def ring_tie(channel, net, kind, x1, x2):
    """Joins a supply track to both sides of its ring."""
    for x in (x1 + INSET[kind] + 0.5, x2 - INSET[kind] - 0.5):
        channel.tap(net, x)
        via1(x, channel.y[net])


# PORTS
# A pin is a Metal4 stub from a via stack on the net's own wiring to the cell's edge, with
# its pin shape and label over the whole stub.
def pin(name, x1, y1, x2, y2):
    box(M4, x1, y1, x2, y2)
    box((50, 2), x1, y1, x2, y2)
    top.shapes(layout.layer(50, 25)).insert(db.Text(name, db.Trans(db.Point(round((x1 + x2) * 500), round((y1 + y2) * 500)))))


top = layout.cell("ref_amp")
WIDTH = 46.0
PIN = 0.8

# PIN HEIGHTS
# ref_amp sits to the right of bias_ref with both bottom edges aligned, and its four left
# pins face bias_ref's right pins at these heights, so the top joins them by straight lines.
PIN_Y = {"ng": 5.2, "da": 46.1, "db": 49.7, "pg": 77.5}

# NMOS REGION IN A PTAP RING ON AVSS
# The tail bias sits at the bottom. The pair sits at the top of the ring, so that its output
# track lies at pg's pin height and pg stays a few microns long. The gate lines da and db
# come down to their pins on Metal3 instead.
a_channel = Channel(1.0, ["avss", "ng", "bias", "tailbias", "tail"])
row_y = a_channel.top + 0.9
b1_base = PIN_Y["pg"] - 0.6 - 4 * TRACK_PITCH
b1_channel = Channel(b1_base, ["da", "db", "tail", "mirror", "pg"])
pair_y = b1_base - 0.5 - 0.5
n_ring_top = b1_channel.top + 1.6
ring("ptap1", 0, 0, WIDTH, n_ring_top)
ring_tie(a_channel, "avss", "ptap1", 0, WIDTH)

# TAIL BIAS
x = 2.6
for w, l, strips, gate in [
    (0.52, 6, ["avss", "bias"], "ng"),          # xmna
    (8, 4, ["avss", "tailbias"], "tailbias"),   # xmnt
    (8, 4, ["avss", "tail"], "tailbias"),       # xmtail
]:
    device = Mos("nmosHV", w, l, 1, x, row_y)
    device.strips_to(a_channel, strips)
    device.gate(a_channel, gate)
    x = device.right + 1.6
box(THICK_OXIDE, 1.6, row_y - 1.0, WIDTH - 1.6, row_y + 8.6)

# PAIR, COMMON CENTROID
# xmi1 and xmi2 are each two 0.5/8 um units in one row, A B B A, with A on xmi1 (db,
# mirror) and B on xmi2 (da, pg). Sources face the centre line on both halves. A ptap bar
# under the row keeps its middle within the LU.b reach.
unit_pitch = 8.68 + 0.8
for position, role in enumerate("ABBA"):
    unit = Mos("nmosHV", 0.5, 8, 1, 2.6 + position * unit_pitch, pair_y)
    gate, drain = ("db", "mirror") if role == "A" else ("da", "pg")
    unit.strips_to(b1_channel, [drain, "tail"] if position < 2 else ["tail", drain])
    unit.gate(b1_channel, gate)
box(THICK_OXIDE, 1.6, pair_y - 1.0, WIDTH - 1.6, pair_y + 1.2)
bar_y = pair_y - 4.0
place("ptap1", {"w": f"{WIDTH - 2}u", "l": "1u"}, 1.0, bar_y)

# LOAD AND BIAS MIRRORS IN AN NTAP RING ON AVDD
p_ring = n_ring_top + 3.0
b2_channel = Channel(p_ring + 1.0, ["pg", "mirror", "avdd", "bias", "tailbias"])
load_y = b2_channel.top + 0.9
p_ring_top = load_y + 2.4 + 2.6
ring("ntap1", 0, p_ring, WIDTH, p_ring_top)
ring_tie(b2_channel, "avdd", "ntap1", 0, WIDTH)
x = 2.6
for w, strips, gate in [
    (2, ["avdd", "bias"], "bias"),            # xmpd
    (2, ["avdd", "tailbias"], "bias"),        # xmpt
    (2.4, ["mirror", "avdd"], "mirror"),      # xml1
    (2.4, ["avdd", "pg"], "mirror"),          # xml2
]:
    device = Mos("pmosHV", w, 4, 1, x, load_y)
    device.strips_to(b2_channel, strips)
    device.gate(b2_channel, gate)
    x = device.right + 1.6
box(THICK_OXIDE, 1.6, load_y - 1.0, WIDTH - 1.6, load_y + 3.05)

# JOINS BETWEEN CHANNELS
link("pg", 41.0, b1_channel, b2_channel)
link("mirror", 42.0, b1_channel, b2_channel)
link("tail", 43.0, a_channel, b1_channel)
link("bias", 44.0, a_channel, b2_channel)
link("tailbias", 45.0, a_channel, b2_channel)

# PORTS
for net, x, channel in (("da", 2.0, b1_channel), ("db", 3.0, b1_channel), ("ng", 2.0, a_channel)):
    channel.drop(net, x, PIN_Y[net])
    via3(x, PIN_Y[net])
    pin(net, 0, PIN_Y[net] - PIN / 2, x, PIN_Y[net] + PIN / 2)
pg_x = 4.0
y = b1_channel.tap("pg", pg_x)
via2(pg_x, y)
via3(pg_x, y)
pin("pg", 0, y - PIN / 2, pg_x, y + PIN / 2)


def supply_pin(name, y_side, edge, inner):
    for offset in (-1.0, 0.0, 1.0):
        x = WIDTH / 2 + offset
        via1(x, y_side)
        via2(x, y_side)
        via3(x, y_side)
    for layer in (M2, M3):
        box(layer, WIDTH / 2 - 1.5, y_side - 0.3, WIDTH / 2 + 1.5, y_side + 0.3)
    pin(name, WIDTH / 2 - 1.5, edge, WIDTH / 2 + 1.5, inner)


supply_pin("avss", INSET["ptap1"] + 0.5, 0, 2.5)
supply_pin("avdd", p_ring_top - INSET["ntap1"] - 0.5, p_ring_top, p_ring_top - 2.5)

# TRACKS
for channel in channels:
    for net, taps in channel.taps.items():
        if taps:
            y = channel.y[net]
            wire(M2, [(min(taps), y), (max(taps), y)])

layout.write(sys.argv[1])
