import sys

from drawing import (INSET, M1, M2, M3, THICK_OXIDE, VIA1, VIA2, Channel, ChannelMos, box, cut, draw_pins,
                     draw_tracks, edge_pin, flush_ring, layout, link, start, via1, via2, via3, via_pin, wire)

start("chop_clock")

SUPPLIES = ("avdd", "avss")
LINES = ("straight_n", "cross_n", "straight_p", "cross_p")

# COLUMNS
# Each column holds a PMOS above an NMOS that share their gate net, as (name, w, l, strip 0,
# strip 1, gate). Strips on avdd or avss run to the ring, the others to their row's channel.
# The four line drivers stand last, in the order of their pins on the top edge.
COLUMNS = [
    (("XM1", 2, 0.4, "avdd", "chop_b", "en"), ("XM3", 2, 0.45, "gate_mid", "chop_b", "en")),
    (("XM2", 2, 0.4, "avdd", "chop_b", "chop"), ("XM4", 2, 0.45, "avss", "gate_mid", "chop")),
    (("XM5", 2, 0.4, "avdd", "chop_on", "chop_b"), ("XM6", 1, 0.45, "avss", "chop_on", "chop_b")),
    (("XM7", 4, 0.4, "avdd", "phase_s_mid", "chop_b"), ("XM9", 1, 0.45, "avss", "phase_s", "chop_b")),
    (("XM8", 4, 0.4, "phase_s_mid", "phase_s", "x_delay"), ("XM10", 1, 0.45, "avss", "phase_s", "x_delay")),
    (("XM15", 2, 4, "avdd", "s_inverted", "phase_s"), ("XM16", 1, 4, "avss", "s_inverted", "phase_s")),
    (("XM17", 2, 4, "avdd", "s_delay", "s_inverted"), ("XM18", 1, 4, "avss", "s_delay", "s_inverted")),
    (("XM11", 4, 0.4, "avdd", "phase_x_mid", "chop_on"), ("XM13", 1, 0.45, "avss", "phase_x", "chop_on")),
    (("XM12", 4, 0.4, "phase_x_mid", "phase_x", "s_delay"), ("XM14", 1, 0.45, "avss", "phase_x", "s_delay")),
    (("XM19", 2, 4, "avdd", "x_inverted", "phase_x"), ("XM20", 1, 4, "avss", "x_inverted", "phase_x")),
    (("XM21", 2, 4, "avdd", "x_delay", "x_inverted"), ("XM22", 1, 4, "avss", "x_delay", "x_inverted")),
    (("XM27", 2, 0.4, "avdd", "x_buffer", "phase_x"), ("XM28", 1, 0.45, "avss", "x_buffer", "phase_x")),
    (("XM31", 2, 0.4, "avdd", "s_buffer", "phase_s"), ("XM32", 1, 0.45, "avss", "s_buffer", "phase_s")),
    (("XM23", 8, 0.4, "avdd", "straight_n", "phase_x"), ("XM24", 3, 0.45, "avss", "straight_n", "phase_x")),
    (("XM25", 8, 0.4, "avdd", "cross_n", "phase_s"), ("XM26", 3, 0.45, "avss", "cross_n", "phase_s")),
    (("XM29", 5, 0.4, "avdd", "straight_p", "x_buffer"), ("XM30", 2, 0.45, "avss", "straight_p", "x_buffer")),
    (("XM33", 5, 0.4, "avdd", "cross_p", "s_buffer"), ("XM34", 2, 0.45, "avss", "cross_p", "s_buffer")),
]

# TRACKS
# One Metal2 track a net in each channel, from the bottom up.
N_TRACKS = ["en", "chop", "gate_mid", "chop_b", "chop_on", "phase_s", "x_delay", "s_inverted", "s_delay",
            "phase_x", "x_inverted", "x_buffer", "s_buffer"]
P_TRACKS = ["en", "chop", "chop_b", "chop_on", "phase_s_mid", "phase_s", "x_delay", "s_inverted", "s_delay",
            "phase_x_mid", "phase_x", "x_inverted", "x_buffer", "s_buffer"]

# FLOORPLAN
# An NMOS row over a ptap ring's bottom bar with its channel above it, then an ntap ring with
# the PMOS channel at its bottom and the PMOS row above. Every source runs straight to its
# ring's outer bar, every gate and inner strip to its own channel, and Metal3 lines join the
# channels. The en and chop pins leave at the bottom left.
GAP = 1.8                   # between neighbouring devices
PIN_X = {"en": 2.2, "chop": 5.0}
first_x = 7.0
nmos_y = 3.0
nmos_top = nmos_y + max(n[1] for p, n in COLUMNS)
n_channel = Channel(nmos_top + 1.0, N_TRACKS)
n_ring_top = n_channel.top + 1.6
p_ring = n_ring_top + 3.0
p_channel = Channel(p_ring + 1.0, P_TRACKS)
pmos_y = p_channel.top + 1.2
pmos_top = pmos_y + max(p[1] for p, n in COLUMNS)
p_ring_top = pmos_top + 2.0 + 1.0 + INSET["ntap1"]
n_bar_top = INSET["ptap1"] + 0.97
p_bar_bottom = p_ring_top - INSET["ntap1"] - 0.97


# DEVICES
# Short devices take their gate contact on the left of the active area, long ones in the middle
# of the bar. The NMOS of a driver is set 0.05 um left, so that both drains lie on one line.
x = first_x
drains, risers = {}, {}
for pmos_spec, nmos_spec in COLUMNS:
    short = pmos_spec[2] < 1
    if short:
        x += 0.9
    is_driver = pmos_spec[4] in LINES
    devices = []
    for kind, spec, y, channel in (("pmosHV", pmos_spec, pmos_y, p_channel), ("nmosHV", nmos_spec, nmos_y, n_channel)):
        name, w, l, strip0, strip1, gate = spec
        offset = -0.05 if is_driver and kind == "nmosHV" else 0.0
        device = ChannelMos(kind, w, l, 1, x + offset, y)
        device.gate(channel, gate, "side" if short else "centre")
        for index, net in enumerate((strip0, strip1)):
            xc = device.strips[index]
            if net in SUPPLIES:
                if kind == "pmosHV":
                    box(M1, xc - 0.08, device.top, xc + 0.08, p_bar_bottom + 0.03)
                else:
                    box(M1, xc - 0.08, n_bar_top - 0.03, xc + 0.08, device.bottom)
            elif net not in LINES:
                device.strip(index, channel, net)
        devices.append(device)
        if kind == "nmosHV":
            drains.setdefault(strip1, device.strips[1])
    if is_driver:
        risers[pmos_spec[4]] = devices
    x = max(device.right for device in devices) + GAP
last_x = x - GAP
ring_right = last_x + 2.6

# THICK OXIDE OVER EACH ROW
box(THICK_OXIDE, first_x - 0.5, nmos_y - 0.62, last_x + 0.62, nmos_top + 1.0)
box(THICK_OXIDE, first_x - 0.5, pmos_y - 1.0, last_x + 0.62, pmos_top + 0.62)

# RINGS
flush_ring("ptap1", 0, 0, ring_right, n_ring_top)
flush_ring("ntap1", 0, p_ring, ring_right, p_ring_top)

# JOINS BETWEEN CHANNELS
# Each net joins the channels on the drain line of the NMOS that drives it.
for net in ("chop_b", "chop_on", "phase_s", "s_inverted", "s_delay", "phase_x", "x_inverted", "x_delay",
            "x_buffer", "s_buffer"):
    link(net, drains[net], n_channel, p_channel)

# PHASE LINES
# Each driver's drains are joined by one straight Metal3 run, 1 um wide, that goes on to the
# line's pin, so the four lines have the same length inside the cell. Two cuts of each via
# carry the edge current.
RISER = 1.0
n_drain_y = nmos_top + 0.75
p_drain_y = pmos_y - 1.0
pin_y = p_ring_top - 2.8


def double_via(x, y):
    for dy in (-0.205, 0.205):
        cut(VIA1, x, y + dy)
        cut(VIA2, x, y + dy)
    for layer in (M1, M2):
        box(layer, x - 0.195, y - 0.41, x + 0.195, y + 0.41)


for net, (pmos, nmos) in risers.items():
    xc = pmos.strips[1]
    box(M1, xc - 0.08, nmos.top, xc + 0.08, n_drain_y + 0.41)
    box(M1, xc - 0.08, p_drain_y - 0.41, xc + 0.08, pmos.bottom)
    double_via(xc, n_drain_y)
    double_via(xc, p_drain_y)
    wire(M3, [(xc, n_drain_y), (xc, pin_y)], RISER)
    via3(xc, pin_y)
    via_pin(net, "top", xc, pin_y)

# EN AND CHOP
# Each pin's Metal3 line runs from the pin through both channels.
for net, xc in PIN_X.items():
    link(net, xc, n_channel, p_channel)
    y = n_channel.y[net]
    wire(M3, [(xc, 2.4), (xc, y)])
    via3(xc, 2.4)
    via_pin(net, "bottom", xc, 2.4)

# SUPPLY STRAPS AND PINS
# Metal2 over the outer bar of each ring and up its left side to the pin, so the drivers'
# edge currents stay in the clock's own rings.
avss_x, avdd_x = INSET["ptap1"] + 0.5, INSET["ntap1"] + 0.5
avss_y, avdd_y = n_ring_top / 2, (p_ring + p_ring_top) / 2
for net, xc, bar_y, pin_y in (("avss", avss_x, avss_x, avss_y), ("avdd", avdd_x, p_ring_top - avdd_x, avdd_y)):
    box(M2, xc - 0.3, bar_y - 0.3, ring_right - xc + 0.3, bar_y + 0.3)
    box(M2, xc - 0.3, min(bar_y, pin_y), xc + 0.3, max(bar_y, pin_y))
    count = int((ring_right - 2 * xc) / 2.0)
    for k in range(count + 1):
        via1(round(xc + k * (ring_right - 2 * xc) / count, 2), bar_y)
    for offset in (-1.0, 0.0, 1.0):
        via1(xc, pin_y + offset)
        via2(xc, pin_y + offset)
        via3(xc, pin_y + offset)
    edge_pin(net, "left", 0, pin_y - 1.5, xc + 1.6, pin_y + 1.5)

draw_tracks()
draw_pins()
layout.write(sys.argv[1])
