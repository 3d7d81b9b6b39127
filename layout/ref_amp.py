import sys

from drawing import (INSET, M2, M3, THICK_OXIDE, TRACK_PITCH, Channel, ChannelMos, box, draw_tracks,
                     flush_ring, layout, link, place, port, row, start, via1, via2, via3)

start("ref_amp")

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
flush_ring("ptap1", 0, 0, WIDTH, n_ring_top)
a_channel.tie_ring("avss", "ptap1", 0, WIDTH)

# TAIL BIAS
row("nmosHV", 2.6, row_y, a_channel, [
    (0.52, 6, ["avss", "bias"], "ng", "centre"),          # xmna
    (8, 4, ["avss", "tailbias"], "tailbias", "centre"),   # xmnt
    (8, 4, ["avss", "tail"], "tailbias", "centre"),       # xmtail
])
box(THICK_OXIDE, 1.6, row_y - 1.0, WIDTH - 1.6, row_y + 8.6)

# PAIR, COMMON CENTROID
# xmi1 and xmi2 are each two 0.5/8 um units in one row, A B B A, with A on xmi1 (db,
# mirror) and B on xmi2 (da, pg). Sources face the centre line on both halves. A ptap bar
# under the row keeps its middle within the LU.b reach.
unit_pitch = 8.68 + 0.8
for position, role in enumerate("ABBA"):
    unit = ChannelMos("nmosHV", 0.5, 8, 1, 2.6 + position * unit_pitch, pair_y)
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
flush_ring("ntap1", 0, p_ring, WIDTH, p_ring_top)
b2_channel.tie_ring("avdd", "ntap1", 0, WIDTH)
row("pmosHV", 2.6, load_y, b2_channel, [
    (2, 4, ["avdd", "bias"], "bias", "centre"),            # xmpd
    (2, 4, ["avdd", "tailbias"], "bias", "centre"),        # xmpt
    (2.4, 4, ["mirror", "avdd"], "mirror", "centre"),      # xml1
    (2.4, 4, ["avdd", "pg"], "mirror", "centre"),          # xml2
])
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
    port(net, 0, PIN_Y[net] - PIN / 2, x, PIN_Y[net] + PIN / 2)
pg_x = 4.0
y = b1_channel.tap("pg", pg_x)
via2(pg_x, y)
via3(pg_x, y)
port("pg", 0, y - PIN / 2, pg_x, y + PIN / 2)


def supply_pin(name, y_side, edge, inner):
    for offset in (-1.0, 0.0, 1.0):
        x = WIDTH / 2 + offset
        via1(x, y_side)
        via2(x, y_side)
        via3(x, y_side)
    for layer in (M2, M3):
        box(layer, WIDTH / 2 - 1.5, y_side - 0.3, WIDTH / 2 + 1.5, y_side + 0.3)
    port(name, WIDTH / 2 - 1.5, edge, WIDTH / 2 + 1.5, inner)


supply_pin("avss", INSET["ptap1"] + 0.5, 0, 2.5)
supply_pin("avdd", p_ring_top - INSET["ntap1"] - 0.5, p_ring_top, p_ring_top - 2.5)

# TRACKS
draw_tracks()

layout.write(sys.argv[1])
