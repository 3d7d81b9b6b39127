import sys

import klayout.db as db

from drawing import box, layout, place, start

start("bias_ref")

POLY, CONT, NWELL, THICK_OXIDE = (5, 0), (6, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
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


top = layout.cell("bias_ref")
WIDTH = 113.0
PIN = 0.8

# NMOS ROW IN A PTAP RING ON AVSS
# The 1:4 pair is one row of five 5.2/6 um units, M2a M2b M1 M2c M2d, with a dummy at each
# end, at the right next to the pins. The enable buffer and the start-up devices take the
# left part of the row. Strips and gates all drain into the channel under the row.
n_channel = Channel(1.0, ["avss", "rs", "db", "da", "ng", "vpc", "sense", "idle", "enb", "en_on", "en_n", "en"])
n_y = n_channel.top + 0.9
n_ring_top = n_y + 5.2 + 1.6
ring("ptap1", 0, 0, WIDTH, n_ring_top)
ring_tie(n_channel, "avss", "ptap1", 0, WIDTH)

x = 2.6
for w, l, strips, gate, where in [
    (2, 2, ["avss", "en_n"], "en", "centre"),           # xmthn
    (2, 0.5, ["avss", "en_on"], "en_n", "side"),        # xmbufn
    (0.5, 0.5, ["avss", "enb"], "en_on", "side"),       # xmeninvn
    (2, 0.5, ["avss", "ng"], "enb", "side"),            # xmoffn
    (1, 1, ["avss", "idle"], "ng", "centre"),           # xmin
    (1, 1, ["avss", "sense"], "idle", "centre"),        # xmclear
    (0.4, 6, ["avss", "sense"], "ng", "centre"),        # xmns
    (1.3, 6, ["avss", "vpc"], "ng", "centre"),          # xmnc
    (2, 0.5, ["ng", "da"], "en_on", "side"),            # xmdiode
]:
    if where == "side":
        x += 0.9
    device = Mos("nmosHV", w, l, 1, x, n_y)
    device.strips_to(n_channel, strips)
    device.gate(n_channel, gate, where)
    x = device.right + 1.6

unit_pitch = 6.68 + 0.8
x = WIDTH - 2.6 - 7 * 6.68 - 6 * 0.8
for role in ("dummy", "m2", "m2", "m1", "m2", "m2", "dummy"):
    unit = Mos("nmosHV", 5.2, 6, 1, x, n_y)
    if role == "dummy":
        unit.strips_to(n_channel, ["avss", "avss"])
        unit.gate(n_channel, "avss")
    elif role == "m1":
        unit.strips_to(n_channel, ["avss", "da"])
        unit.gate(n_channel, "ng")
    else:
        unit.strips_to(n_channel, ["rs", "db"])
        unit.gate(n_channel, "ng")
    x += unit_pitch
box(THICK_OXIDE, 1.6, n_y - 1.0, WIDTH - 1.6, n_y + 5.2 + 0.6)


# PMOS REGION IN AN NTAP RING ON AVDD
# From the bottom: the long start-up devices (row L) over their own channel, the enable
# buffer and the cascodes (row C) under theirs, the channel of the mirror drains, the mirror
# row and the channel of pg. The mirror's strips and row C's strips enter channels of their
# own, so that lines from above and below never meet, and Metal3 joins pa, pb, pr and pt.
p_ring = n_ring_top + 3.0
l_channel = Channel(p_ring + 1.0, ["avdd", "ng", "idle", "sense", "inject"])
l_y = l_channel.top + 0.9
c_y = l_y + 1.0 + 1.2
c_top = c_y + 8.0
c_channel = Channel(c_top + 0.7, ["avdd", "pa", "pb", "pr", "pt", "da", "vpc", "iref", "itest",
                                  "db", "inject", "enb", "en_on", "en_n", "en"])
m_channel = Channel(c_channel.top + 0.3, ["en_on", "sense", "pa", "pb", "pr", "pt", "avdd"])
m_y = m_channel.top + 0.9
m_top = m_y + 13.0
g_channel = Channel(m_top + 0.7, ["pg", "avdd"])
p_ring_top = g_channel.top + 1.6
ring("ntap1", 0, p_ring, WIDTH, p_ring_top)
for channel in (l_channel, c_channel, m_channel, g_channel):
    ring_tie(channel, "avdd", "ntap1", 0, WIDTH)

# ROW L
xmip = Mos("pmosHV", 0.3, 50, 1, 2.6, l_y)
xmip.strips_to(l_channel, ["avdd", "idle"])
xmip.gate(l_channel, "ng")
xmpi = Mos("pmosHV", 1, 20, 1, xmip.right + 1.6, l_y)
xmpi.strips_to(l_channel, ["inject", "ng"])
xmpi.gate(l_channel, "sense")

# ROW C
x = 2.6
for w, l, strips, gate, where in [
    (8, 2, ["avdd", "en_n"], "en", "centre"),           # xmthp
    (4, 0.5, ["avdd", "en_on"], "en_n", "side"),        # xmbufp
    (1, 0.5, ["avdd", "enb"], "en_on", "side"),         # xmeninvp
    (1, 0.5, ["avdd", "inject"], "enb", "side"),        # xmpe
    (1, 8, ["avdd", "vpc"], "vpc", "centre"),           # xmpd
]:
    if where == "side":
        x += 0.9
    device = Mos("pmosHV", w, l, 1, x, c_y)
    device.strips_to(c_channel, strips)
    device.gate(c_channel, gate, where)
    x = device.right + 1.6
cascode_x = {}
for source, drain in (("pt", "itest"), ("pr", "iref"), ("pa", "da"), ("pb", "db")):
    cascode = Mos("pmosHV", 32, 1, 4, x, c_y)
    cascode.strips_to(c_channel, [source, drain, source, drain, source])
    cascode.gate(c_channel, "vpc")
    cascode_x[source] = cascode.gates[-1] + 1.0
    x = cascode.right + 1.6

# MIRROR ROW, COMMON CENTROID
# Eleven 13/8 um fingers, each its own device: a dummy, then pa pb pr pt on the left, the
# quarter-size start-up copy ps in the middle, the same four mirrored on the right and a
# dummy. Sources face outwards on both halves, so the row is a mirror image about ps.
finger_pitch = 8.68 + 0.8
x = 2.6
order = ["dummy", "pa", "pb", "pr", "pt", "ps", "pt", "pr", "pb", "pa", "dummy"]
for position, role in enumerate(order):
    w = 6.5 if role == "ps" else 13
    finger = Mos("pmosHV", w, 8, 1, x + position * finger_pitch, m_y)
    if role == "dummy":
        finger.strips_to(m_channel, ["avdd", "avdd"])
        finger.gate(g_channel, "avdd")
        continue
    drain = "sense" if role == "ps" else role
    finger.strips_to(m_channel, ["avdd", drain] if position <= 5 else [drain, "avdd"])
    finger.gate(g_channel, "pg")
xmoffp = Mos("pmosHV", 2, 0.5, 1, x + 10 * finger_pitch + 8.68 + 1.2, m_y)
xmoffp.strips_to(g_channel, ["avdd", "pg"])
xmoffp.gate(m_channel, "en_on")

box(THICK_OXIDE, 1.6, l_y - 1.0, WIDTH - 1.6, p_ring_top - 1.6)

# JOINS BETWEEN CHANNELS
for net, x in (("en", 4.0), ("en_n", 5.0), ("en_on", 6.0), ("enb", 7.0), ("vpc", 8.0)):
    link(net, x, n_channel, c_channel)
link("sense", 9.0, n_channel, l_channel, m_channel)
link("idle", 10.0, n_channel, l_channel)
link("inject", 11.0, l_channel, c_channel)
link("en_on", 107.0, c_channel, m_channel)
for net in ("pa", "pb", "pr", "pt"):
    link(net, cascode_x[net], c_channel, m_channel)
link("ng", 108.5, n_channel, l_channel)
link("da", 109.5, n_channel, c_channel)
link("db", 110.5, n_channel, c_channel)

# COMPENSATION
# The cap sits just over the pg channel, outside the well, with the zero resistor beside it
# on the substrate. The resistor is bent into 14 legs with both ends at the bottom. The cap's
# top plate (TopMetal1) takes pg through a tab down to a via stack, and its bottom plate
# (Metal5) reaches the resistor's left end through a tab.
cap_x, cap_y = 70.0, p_ring_top + 3.6
res_x = 110.5 - 9.09
place("cmim", {"w": "26u", "l": "26u"}, cap_x, cap_y)
place("rppd", {"w": "0.5u", "l": "27.895u", "b": "13", "ps": "0.18u"}, res_x, cap_y + 0.5)
terminal_y = cap_y + 0.5 - 0.315

pg_x = cap_x + 13.0
stack_y = cap_y - 2.2
g_channel.drop("pg", pg_x, stack_y)
place("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 1, "vt1_rows": 1}, pg_x, stack_y)
box(TM1, pg_x - 1.0, stack_y - 1.0, pg_x + 1.0, cap_y + 2.0)

zero_x = res_x + 0.25
box(M5, cap_x + 26.0, terminal_y - 0.5, zero_x + 0.5, terminal_y + 0.5)
place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 1, "vt1_rows": 1}, zero_x, terminal_y)

db_x = res_x + 9.09
via1(db_x, terminal_y)
via2(db_x, terminal_y)
c_channel.drop("db", db_x, terminal_y)

# PORTS
height = cap_y + 0.5 + 29.19  # top of the resistor


def supply_pin(name, kind, y):
    x = INSET[kind] + 0.5
    for offset in (-1.0, 0.0, 1.0):
        via1(x, y + offset)
        via2(x, y + offset)
        via3(x, y + offset)
    for layer in (M2, M3):
        box(layer, x - 0.3, y - 1.5, x + 0.3, y + 1.5)
    pin(name, 0, y - 1.5, 2.5, y + 1.5)


supply_pin("avss", "ptap1", n_y + 2.6)
supply_pin("avdd", "ntap1", m_y + 6.5)

for net, x, channel in (("ng", 108.5, n_channel), ("da", 109.5, c_channel), ("db", 110.5, c_channel)):
    via3(x, channel.y[net])
    pin(net, x, channel.y[net] - PIN / 2, WIDTH, channel.y[net] + PIN / 2)
pg_y = g_channel.tap("pg", 111.3)
via2(111.3, pg_y)
via3(111.3, pg_y)
pin("pg", 111.0, pg_y - PIN / 2, WIDTH, pg_y + PIN / 2)

for net, x, channel in (("en", 13.0, n_channel), ("itest", 20.0, c_channel), ("rs", 70.0, n_channel)):
    channel.drop(net, x, 1.8)
    via3(x, 1.8)
    pin(net, x - PIN / 2, 0, x + PIN / 2, 2.2)

c_channel.drop("iref", 1.8, height - 1.8)
via3(1.8, height - 1.8)
pin("iref", 1.8 - PIN / 2, height - 2.2, 1.8 + PIN / 2, height)

# TRACKS
for channel in channels:
    for net, taps in channel.taps.items():
        if taps:
            y = channel.y[net]
            wire(M2, [(min(taps), y), (max(taps), y)])

layout.write(sys.argv[1])
