import sys

import drawing
from drawing import (M1, M2, M3, M5, TM1, Mos, box, draw_pins, layout, place, ring, start, via1, via2,
                     via3, via_pin, via_stack)

start("cmfb_amp")


# Wires here are 0.4 um, against the 0.39 um of the other leaves
def wire(layer, points):
    drawing.wire(layer, points, 0.4)


def stack(x, y, bottom, top_layer, columns=1, rows=1):
    via_stack(x, y, bottom, top_layer, columns, rows)
    if bottom == "Metal1" and top_layer == "Metal3":
        box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # Metal2 minimum area


# NMOS DIODES IN A PTAP RING
# The drains sit on x = -4.03 (dump) and +4.03 (cmc), under the pair's drains.
m5 = Mos("nmosHV", (6.9, 4, 1), -8.56, 4)
m6 = Mos("nmosHV", (20.8, 4, 2), -0.5, 4)
ring("ptap1", -14, 0, 14, 18)
for device in (m5, m6):
    drain = device.strips[1]
    yc = device.gate_bar("bottom")
    device.extend(1, yc - 0.13)
    box(M1, device.gates[0] - 0.13, yc - 0.13, drain + 0.08, yc + 0.13)  # diode
    for source in range(0, len(device.strips), 2):
        device.extend(source, 15.4)
box(M1, -13.5, 15.0, 13.5, 15.4)
via1(-4.03, m5.bottom - 0.39)
via1(4.03, m6.bottom - 0.39)
for y in (8.0, 9.0, 10.0):                                                # avss
    via1(-13.5, y)
    via2(-13.5, y)
    via3(-13.5, y)
via_pin("avss", "left", -13.5, 9.0, 3.0)

# INPUT PAIR, MIRRORED ABOUT X = 0, IN ITS OWN WELL ON CTAIL
pair_y = 27.5
m2 = Mos("pmosHV", (30, 2, 2), 1.5, pair_y, -1)
m3 = Mos("pmosHV", (30, 2, 2), 1.5, pair_y)
ring("ntap1", -9.5, pair_y - 4, 9.5, pair_y + 18.5)
gate_y = m3.gate_bar("top")
m2.gate_bar("top")
for device in (m2, m3):
    device.extend(0, pair_y - 1.6)
    device.extend(2, pair_y - 1.6)
box(M1, -9.0, pair_y - 1.6, 9.0, pair_y - 1.2)
via1(-4.03, pair_y + 0.3)
via1(4.03, pair_y + 0.3)

# TAIL AND CMC SOURCES, MIRRORED, EACH IN A WELL ON AVDD
tail_y = 25.5
m1 = Mos("pmosHV", (40, 2, 2), 16.0, tail_y, -1)
m4 = Mos("pmosHV", (40, 2, 2), 16.0, tail_y)
for sign in (-1, 1):
    ring("ntap1", 12.5 if sign > 0 else -24.5, tail_y - 4, 24.5 if sign > 0 else -12.5, tail_y + 24)
bias_y = m1.gate_bar("top")
m4.gate_bar("top")
for device in (m1, m4):
    device.extend(0, tail_y - 1.6)
    device.extend(2, tail_y - 1.6)
for sign in (-1, 1):
    box(M1, sign * 13.0, tail_y - 1.6, sign * 24.0, tail_y - 1.2)
via1(-18.53, tail_y + 0.3)
via1(18.53, tail_y + 0.3)

# AMPLIFIER WIRING
wire(M2, [(-4.03, m5.bottom - 0.39), (-4.03, pair_y + 0.3)])              # dump
wire(M2, [(4.03, m6.bottom - 0.39), (4.03, pair_y + 0.3)])                # cmc
wire(M2, [(4.03, tail_y + 0.3), (18.53, tail_y + 0.3)])
via2(11.0, tail_y + 0.3)
via3(11.0, tail_y + 0.3)
via_pin("cmc", "left", 11.0, tail_y + 0.3)
via1(-9.0, tail_y + 0.3)                                                  # ctail
wire(M2, [(-18.53, tail_y + 0.3), (-9.0, tail_y + 0.3)])
for sign in (-1, 1):                                                      # avdd
    stack(sign * 18.5, tail_y - 3.5, "Metal1", "Metal3")
wire(M3, [(-18.5, tail_y - 3.5), (18.5, tail_y - 3.5)])
for x in (-16.5, -17.5, -18.5):
    via3(x, tail_y - 3.5)
via_pin("avdd", "left", -16.5, tail_y - 3.5, 3.0)
rail_y = bias_y + 5.5                                                     # vbcm
for xc in (m1.gates[-1], m4.gates[-1]):
    stack(xc, bias_y, "Metal1", "Metal3")
    wire(M3, [(xc, bias_y), (xc, rail_y)])
wire(M3, [(m1.gates[-1], rail_y), (m4.gates[-1], rail_y)])
via3(m1.gates[-1], rail_y)
via_pin("vbcm", "left", m1.gates[-1], rail_y)
via1(m2.gates[-1], gate_y)                                                # sense and vocm
via1(m3.gates[-1], gate_y)
sense_y = gate_y + 6.5
wire(M2, [(m2.gates[-1], gate_y), (m2.gates[-1], sense_y), (0, sense_y)])
wire(M2, [(m3.gates[-1], gate_y), (m3.gates[-1], sense_y + 2.0)])
via2(m3.gates[-1], gate_y + 3.0)
via3(m3.gates[-1], gate_y + 3.0)
via_pin("vocm", "left", m3.gates[-1], gate_y + 3.0)

# SENSE STRINGS, MIRRORED ABOUT X = 0
# Four 10-leg rppd a side with both ends at the bottom, joined in series by short Metal1
# straps. The outer end of each string is its output and the inner ends meet at the centre.
string_y = 58.0
pitch = 8.5
pad_y = string_y - 0.3
for sign in (-1, 1):
    origins = [sign * (9.62 + k * pitch) for k in range(4)]
    for origin in origins:
        place("rppd", {"w": "0.5u", "l": "100u", "b": "9", "ps": "0.18u"}, origin, string_y, mirror=sign > 0)
    for inner, outer in zip(origins, origins[1:]):
        box(M1, inner - sign * 0.02, string_y - 0.48, outer - sign * 6.6, string_y - 0.13)
    end = origins[-1] - sign * 0.02
    box(M1, end, string_y - 0.43, sign * 37.2, string_y - 0.13)
    via1(sign * 36.9, pad_y)
box(M1, -3.48, string_y - 0.48, 3.48, string_y - 0.13)
via1(0, pad_y)

# BYPASS CAPACITORS
# Bottom plates (Metal5) take the outputs, top plates (TopMetal1) the sense node.
cap_y = string_y + 104.0
place("cmim", {"w": "49u", "l": "49u"}, -52.0, cap_y)
place("cmim", {"w": "49u", "l": "49u"}, 3.0, cap_y)
bridge_y = cap_y + 21.5
box(TM1, -10.0, bridge_y - 1.5, 10.0, bridge_y + 1.5)
stack(0, bridge_y, "Metal2", "TopMetal1", 2, 2)
wire(M2, [(0, sense_y), (0, bridge_y)])
for sign, name in ((-1, "outp"), (1, "outn")):
    x = sign * 36.9
    box(M5, x - 0.35, cap_y - 3.5, x + 0.35, cap_y - 0.3)
    stack(x, cap_y - 3.5, "Metal2", "Metal5", 2, 2)
    wire(M2, [(x, pad_y), (x, cap_y - 3.5)])
    via_pin(name, "top", x, cap_y - 3.5)

draw_pins()
layout.write(sys.argv[1])
