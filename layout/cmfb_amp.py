import sys

import klayout.db as db

from drawing import box, layout, place, start, um

top = start("cmfb_amp")

POLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)


def wire(layer, points, width=0.4):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(layer, x1 - width / 2, y1 - width / 2, x2 + width / 2, y2 + width / 2)


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    box(M2, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def via(cut, below, above, x, y):
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(below, x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    box(above, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


# PORT PINS
# Each port is taken up to Metal4 and out to the cell's edge, where the top connects. The
# stubs are drawn last, out to the finished outline.
pins = []


def pin(net, side, x, y, width=0.8):
    pins.append((net, side, x, y, width))


def draw_pins():
    outline = top.dbbox()
    for net, side, x, y, width in pins:
        half = width / 2
        if side == "left":
            stub = (outline.left, y - half, x + 0.195, y + half)
        elif side == "right":
            stub = (x - 0.195, y - half, outline.right, y + half)
        else:
            stub = (x - half, y - 0.195, x + half, outline.top)
        box(M4, *stub)
        box((M4[0], 2), *stub)
        top.shapes(layout.layer(M4[0], 25)).insert(
            db.Text(net, db.Trans(um((stub[0] + stub[2]) / 2), um((stub[1] + stub[3]) / 2))))


def stack(x, y, bottom, top_layer, columns=1, rows=1):
    place("via_stack", {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns,
                        "vn_rows": rows, "vt1_columns": 1, "vt1_rows": 1}, x, y)
    if bottom == "Metal1" and top_layer == "Metal3":
        box(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)  # Metal2 minimum area


# MOS DEVICES
# The kit's cells put source and drain strips on Metal1 at 0.07 um and then every l + 0.38 um,
# with the gate fingers between them. The gate has no contact of its own, so a poly bar with
# one contact a finger is drawn above or below the active area.
class Mos:
    def __init__(self, kind, w, l, ng, x, y, mirror=False):
        place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y, mirror)
        sign = -1 if mirror else 1
        pitch = l + 0.38
        self.strips = [x + sign * (0.15 + k * pitch) for k in range(ng + 1)]
        self.gates = [x + sign * (0.34 + l / 2 + k * pitch) for k in range(ng)]
        self.bottom, self.top, self.l = y, y + w / ng, l

    def gate_bar(self, side):
        yc = self.bottom - 0.39 if side == "bottom" else self.top + 0.39
        left, right = min(self.gates) - self.l / 2, max(self.gates) + self.l / 2
        box(POLY, left, yc - 0.21, right, yc + 0.21)
        for xc in self.gates:
            box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        box(M1, min(self.gates) - 0.13, yc - 0.13, max(self.gates) + 0.13, yc + 0.13)
        return yc

    def extend(self, index, y):
        xc = self.strips[index]
        box(M1, xc - 0.08, min(y, self.bottom), xc + 0.08, max(y, self.top))


def ring(kind, x1, y1, x2, y2):
    place(kind, {"w": f"{x2 - x1}u", "l": "1u"}, x1, y1)
    place(kind, {"w": f"{x2 - x1}u", "l": "1u"}, x1, y2 - 1)
    for x in (x1, x2 - 1):
        place(kind, {"w": "1u", "l": f"{round(y2 - y1 - 2.8, 3)}u"}, x, y1 + 1.4)
        box(M1, x + 0.1, y1 + 0.5, x + 0.9, y1 + 2.0)
        box(M1, x + 0.1, y2 - 2.0, x + 0.9, y2 - 0.5)


# NMOS DIODES IN A PTAP RING
# The drains sit on x = -4.03 (dump) and +4.03 (cmc), under the pair's drains.
m5 = Mos("nmosHV", 6.9, 4, 1, -8.56, 4)
m6 = Mos("nmosHV", 20.8, 4, 2, -0.5, 4)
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
    via(VIA2, M2, M3, -13.5, y)
    via(VIA3, M3, M4, -13.5, y)
pin("avss", "left", -13.5, 9.0, 3.0)

# INPUT PAIR, MIRRORED ABOUT X = 0, IN ITS OWN WELL ON CTAIL
pair_y = 27.5
m2 = Mos("pmosHV", 30, 2, 2, -1.5, pair_y, mirror=True)
m3 = Mos("pmosHV", 30, 2, 2, 1.5, pair_y)
ring("ntap1", -9.5, pair_y - 4, 9.5, pair_y + 18.5)
box(NWELL, -9.74, pair_y - 4.24, 9.74, pair_y + 18.74)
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
m1 = Mos("pmosHV", 40, 2, 2, -16.0, tail_y, mirror=True)
m4 = Mos("pmosHV", 40, 2, 2, 16.0, tail_y)
for sign in (-1, 1):
    ring("ntap1", 12.5 if sign > 0 else -24.5, tail_y - 4, 24.5 if sign > 0 else -12.5, tail_y + 24)
    box(NWELL, sign * 12.26, tail_y - 4.24, sign * 24.74, tail_y + 24.24)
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
via(VIA2, M2, M3, 11.0, tail_y + 0.3)
via(VIA3, M3, M4, 11.0, tail_y + 0.3)
pin("cmc", "left", 11.0, tail_y + 0.3)
via1(-9.0, tail_y + 0.3)                                                  # ctail
wire(M2, [(-18.53, tail_y + 0.3), (-9.0, tail_y + 0.3)])
for sign in (-1, 1):                                                      # avdd
    stack(sign * 18.5, tail_y - 3.5, "Metal1", "Metal3")
wire(M3, [(-18.5, tail_y - 3.5), (18.5, tail_y - 3.5)])
for x in (-16.5, -17.5, -18.5):
    via(VIA3, M3, M4, x, tail_y - 3.5)
pin("avdd", "left", -16.5, tail_y - 3.5, 3.0)
rail_y = bias_y + 5.5                                                     # vbcm
for xc in (m1.gates[-1], m4.gates[-1]):
    stack(xc, bias_y, "Metal1", "Metal3")
    wire(M3, [(xc, bias_y), (xc, rail_y)])
wire(M3, [(m1.gates[-1], rail_y), (m4.gates[-1], rail_y)])
via(VIA3, M3, M4, m1.gates[-1], rail_y)
pin("vbcm", "left", m1.gates[-1], rail_y)
via1(m2.gates[-1], gate_y)                                                # sense and vocm
via1(m3.gates[-1], gate_y)
sense_y = gate_y + 6.5
wire(M2, [(m2.gates[-1], gate_y), (m2.gates[-1], sense_y), (0, sense_y)])
wire(M2, [(m3.gates[-1], gate_y), (m3.gates[-1], sense_y + 2.0)])
via(VIA2, M2, M3, m3.gates[-1], gate_y + 3.0)
via(VIA3, M3, M4, m3.gates[-1], gate_y + 3.0)
pin("vocm", "left", m3.gates[-1], gate_y + 3.0)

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
    pin(name, "top", x, cap_y - 3.5)

draw_pins()
layout.write(sys.argv[1])
