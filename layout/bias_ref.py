import sys

from drawing import (INSET, M2, M3, M5, THICK_OXIDE, TM1, Channel, ChannelMos, box, draw_tracks,
                     flush_ring, layout, link, place, port, row, start, via1, via2, via3, via_stack)

start("bias_ref")

WIDTH = 113.0
PIN = 0.8

# NMOS ROW IN A PTAP RING ON AVSS
# The 1:4 pair is one row of five 5.2/6 um units, M2a M2b M1 M2c M2d, with a dummy at each
# end, at the right next to the pins. The enable buffer and the start-up devices take the
# left part of the row. Strips and gates all drain into the channel under the row.
n_channel = Channel(1.0, ["avss", "rs", "db", "da", "ng", "vpc", "sense", "idle", "enb", "en_on", "en_n", "en"])
n_y = n_channel.top + 0.9
n_ring_top = n_y + 5.2 + 1.6
flush_ring("ptap1", 0, 0, WIDTH, n_ring_top)
n_channel.tie_ring("avss", "ptap1", 0, WIDTH)

row("nmosHV", 2.6, n_y, n_channel, [
    (2, 2, ["avss", "en_n"], "en", "centre"),           # xmthn
    (2, 0.5, ["avss", "en_on"], "en_n", "side"),        # xmbufn
    (0.5, 0.5, ["avss", "enb"], "en_on", "side"),       # xmeninvn
    (2, 0.5, ["avss", "ng"], "enb", "side"),            # xmoffn
    (1, 1, ["avss", "idle"], "ng", "centre"),           # xmin
    (1, 1, ["avss", "sense"], "idle", "centre"),        # xmclear
    (0.4, 6, ["avss", "sense"], "ng", "centre"),        # xmns
    (1.3, 6, ["avss", "vpc"], "ng", "centre"),          # xmnc
    (2, 0.5, ["ng", "da"], "en_on", "side"),            # xmdiode
])

unit_pitch = 6.68 + 0.8
x = WIDTH - 2.6 - 7 * 6.68 - 6 * 0.8
for role in ("dummy", "m2", "m2", "m1", "m2", "m2", "dummy"):
    unit = ChannelMos("nmosHV", 5.2, 6, 1, x, n_y)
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
flush_ring("ntap1", 0, p_ring, WIDTH, p_ring_top)
for channel in (l_channel, c_channel, m_channel, g_channel):
    channel.tie_ring("avdd", "ntap1", 0, WIDTH)

# ROW L
xmip = ChannelMos("pmosHV", 0.3, 50, 1, 2.6, l_y)
xmip.strips_to(l_channel, ["avdd", "idle"])
xmip.gate(l_channel, "ng")
xmpi = ChannelMos("pmosHV", 1, 20, 1, xmip.right + 1.6, l_y)
xmpi.strips_to(l_channel, ["inject", "ng"])
xmpi.gate(l_channel, "sense")

# ROW C
x = row("pmosHV", 2.6, c_y, c_channel, [
    (8, 2, ["avdd", "en_n"], "en", "centre"),           # xmthp
    (4, 0.5, ["avdd", "en_on"], "en_n", "side"),        # xmbufp
    (1, 0.5, ["avdd", "enb"], "en_on", "side"),         # xmeninvp
    (1, 0.5, ["avdd", "inject"], "enb", "side"),        # xmpe
    (1, 8, ["avdd", "vpc"], "vpc", "centre"),           # xmpd
])
cascode_x = {}
for source, drain in (("pt", "itest"), ("pr", "iref"), ("pa", "da"), ("pb", "db")):
    cascode = ChannelMos("pmosHV", 32, 1, 4, x, c_y)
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
    finger = ChannelMos("pmosHV", w, 8, 1, x + position * finger_pitch, m_y)
    if role == "dummy":
        finger.strips_to(m_channel, ["avdd", "avdd"])
        finger.gate(g_channel, "avdd")
        continue
    drain = "sense" if role == "ps" else role
    finger.strips_to(m_channel, ["avdd", drain] if position <= 5 else [drain, "avdd"])
    finger.gate(g_channel, "pg")
xmoffp = ChannelMos("pmosHV", 2, 0.5, 1, x + 10 * finger_pitch + 8.68 + 1.2, m_y)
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
via_stack(pg_x, stack_y, "Metal3", "TopMetal1", 2, 2)
box(TM1, pg_x - 1.0, stack_y - 1.0, pg_x + 1.0, cap_y + 2.0)

zero_x = res_x + 0.25
box(M5, cap_x + 26.0, terminal_y - 0.5, zero_x + 0.5, terminal_y + 0.5)
via_stack(zero_x, terminal_y, "Metal1", "Metal5", 2, 2)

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
    port(name, 0, y - 1.5, 2.5, y + 1.5)


supply_pin("avss", "ptap1", n_y + 2.6)
supply_pin("avdd", "ntap1", m_y + 6.5)

for net, x, channel in (("ng", 108.5, n_channel), ("da", 109.5, c_channel), ("db", 110.5, c_channel)):
    via3(x, channel.y[net])
    port(net, x, channel.y[net] - PIN / 2, WIDTH, channel.y[net] + PIN / 2)
pg_y = g_channel.tap("pg", 111.3)
via2(111.3, pg_y)
via3(111.3, pg_y)
port("pg", 111.0, pg_y - PIN / 2, WIDTH, pg_y + PIN / 2)

for net, x, channel in (("en", 13.0, n_channel), ("itest", 20.0, c_channel), ("rs", 70.0, n_channel)):
    channel.drop(net, x, 1.8)
    via3(x, 1.8)
    port(net, x - PIN / 2, 0, x + PIN / 2, 2.2)

c_channel.drop("iref", 1.8, height - 1.8)
via3(1.8, height - 1.8)
port("iref", 1.8 - PIN / 2, height - 2.2, 1.8 + PIN / 2, height)

# TRACKS
draw_tracks()

layout.write(sys.argv[1])
