import sys

import klayout.db as db

from drawing import (M1, M2, M3, THICK_OXIDE, Mos, box, draw_pins, drop, edge_pin, height, layout,
                     place, ring, span, start, via1, via_stack, width, wire)

start("bias_gen")


def stack(x, y, bottom, columns=1, rows=1):
    via_stack(x, y, bottom, "Metal4", columns, rows)
    box(M3, x - 0.195, y - 0.195, x + 0.195, y + 0.195)  # Metal3 minimum area


# SIZES
# Width and length in um and fingers, as in the schematic
MIRROR_UNIT = (6.9, 4, 1)         # XM1, XM3, XM11 and each finger of XM7
CASCODE_UNIT = (8, 1, 1)          # XM2, XM12 and each finger of XM8
CASCODE_DIODE = (1, 3, 1)         # XM6
PMOS_DIODE = (2, 2, 1)            # XM4 and XM5
SOURCE_LINE = (32, 2, 4)          # XM9
SOURCE_CASCODE = (80, 1, 8)       # XM10
CMFB_DIODE = (20, 2, 1)           # XM13
PULL_UP = (0.5, 1, 1)             # XM14, XM15 and XM16


# FLOORPLAN
# From the left: the PMOS diodes and the source line in an ntap ring on avdd, the source
# cascode XM10 in its own ring on pbp, a ptap bar, and the NMOS rows. The gate-line filter XR1
# runs under all of them, and one ptap ring on avss holds everything. The bias lines run as
# Metal2 buses along the top, where their pins leave the cell.
ring_x1, ring_y1 = 0.0, 0.0
filter_y = 2.0
nwell_x1, nwell_y1 = 2.4, 3.7
y_inner = nwell_y1 + 1.9                            # pbp, and vbp under XM10
pmos_y = nwell_y1 + 3.0
y_vbcm, y_vbp, y_vbpc, y_vbnc = 28.3, 29.3, 30.3, 31.3
nwell_y2 = y_vbnc + 1.4
ring_y2 = nwell_y2 + 2.5

# PMOS ROW IN AN NTAP RING ON AVDD
# Sources go straight down to the ring's bottom bar. XM4 and XM5 are the same unit, side by
# side, so vbnc is an exact copy of the vbpc current.
xm13 = Mos("pmosHV", CMFB_DIODE, nwell_x1 + 2.5, pmos_y)
xm4 = Mos("pmosHV", PMOS_DIODE, xm13.right + 2.0, pmos_y)
xm5 = Mos("pmosHV", PMOS_DIODE, xm4.right + 1.5, pmos_y)
xm9 = Mos("pmosHV", SOURCE_LINE, xm5.right + 2.0, pmos_y)
nwell_x2 = xm9.right + 2.5
ring("ntap1", nwell_x1, nwell_y1, nwell_x2, nwell_y2)
box(THICK_OXIDE, xm13.left - 0.62, pmos_y - 0.62, xm9.right + 0.62, xm13.top + 0.62)
bar_top = nwell_y1 + 0.97

vbcm_x, vbp_x, vbpc_x, vbnc_x, pbp_x = [], [], [], [], []
for device in (xm13, xm4, xm5):
    device.gate_bar("top")
    device.strip_to(0, bar_top, contact=False)
for device in (xm13, xm4):
    device.diode()
vbcm_x.append(xm13.gate_to(y_vbcm))
vbpc_x.append(xm4.gate_to(y_vbpc))
vbpc_x.append(xm5.gate_to(y_vbpc))
vbnc_x.append(xm5.strip_to(1, y_vbnc))

xm9.gate_bar("top")
vbp_x.append(xm9.gate_to(y_vbp, 2))
for k in xm9.even():
    xm9.strip_to(k, bar_top, contact=False)
pbp_x += [xm9.strip_to(k, y_inner) for k in xm9.odd()]

# STANDBY PULL-UPS
# XM14 to XM16 stand in the free space above XM9, clear of its gate line. Their sources run
# up to the ring's top bar under the buses, and en leaves on a Metal2 line below them.
y_en, pull_up_y = 20.0, 21.5
en_x = []
for offset, bus, taps in ((0.16, y_vbcm, vbcm_x), (2.8, y_vbp, vbp_x), (6.76, y_vbpc, vbpc_x)):
    switch = Mos("pmosHV", PULL_UP, xm9.left + offset, pull_up_y)
    switch.gate_bar("bottom")
    en_x.append(switch.gate_to(y_en))
    switch.strip_to(0, nwell_y2 - 0.5, contact=False)
    taps.append(switch.strip_to(1, bus))

# SOURCE CASCODE IN ITS OWN WELL
# The body of XM10 is its source (pbp), so it sits in an ntap ring on that node. The wells are
# 2.6 um apart.
cascode_x1 = nwell_x2 + 3.08
xm10 = Mos("pmosHV", SOURCE_CASCODE, cascode_x1 + 2.5, pmos_y)
cascode_x2 = xm10.right + 2.5
ring("ntap1", cascode_x1, nwell_y1, cascode_x2, nwell_y2)
box(THICK_OXIDE, xm10.left - 0.62, pmos_y - 0.62, xm10.right + 0.62, xm10.top + 0.62)
xm10.gate_bar("top")
vbpc_x.append(xm10.gate_to(y_vbpc, xm10.ng // 2))
for k in xm10.even():
    xm10.strip_to(k, bar_top, contact=False)
drains = [xm10.strip_to(k, y_inner) for k in xm10.odd()]
span(y_inner, drains)
drop(drains[1], y_inner, y_vbp)
vbp_x.append(drains[1])
via1(cascode_x1 + 0.5, y_inner)
pbp_x.append(cascode_x1 + 0.5)
span(y_inner, pbp_x)

# NMOS ROWS
# The mirror row holds every copy of iref as one unit, all drawn the same way round at one
# pitch, with a dummy at each end: XM7 on columns 1, 3, 5 and 7, XM3 on 2, XM1 on 4 and
# XM11 on 6, so XM1 and the centroid of XM7 sit on the middle column. Each cascode stands
# on its mirror unit's drain, and the diode XM6 stands on the left dummy's drain.
separator_x = cascode_x2 + 1.74
mirror_x = separator_x + 3.0
pitch = width(MIRROR_UNIT) + 1.32
y_iref, y_avss = 3.7, 4.7
mirror_y = 5.9
y_nbp, y_vbnc_low = 14.0, 15.0
cascode_y = 16.2
y_iref_top = cascode_y + height(CASCODE_UNIT) + 1.1
roles = ["dummy", "xm7", "xm3", "xm7", "xm1", "xm7", "xm11", "xm7", "dummy"]
ring_x2 = mirror_x + 8 * pitch + width(MIRROR_UNIT) + 3.0

mirror, cascode = [], {}
for column, role in enumerate(roles):
    unit = Mos("nmosHV", MIRROR_UNIT, mirror_x + column * pitch, mirror_y)
    unit.gate_bar("bottom")
    unit.strip_to(0, y_avss)
    if role == "dummy":
        unit.strip_to(1, y_avss)
        box(M1, unit.strips[0] - 0.08, unit.bar - 0.13, unit.gates[0] + 0.13, unit.bar + 0.13)
    else:
        unit.gate_to(y_iref)
    mirror.append(unit)
    if role in ("xm7", "xm1", "xm11"):
        cascode[column] = Mos("nmosHV", CASCODE_UNIT, unit.strips[1] - 0.15, cascode_y)
box(THICK_OXIDE, mirror_x - 0.27, mirror_y - 0.8, ring_x2 - 3.0 + 0.27, cascode_y + height(CASCODE_UNIT) + 0.52)
span(y_avss, [separator_x + 0.5, ring_x2 - 0.5])
via1(separator_x + 0.5, y_avss)
via1(ring_x2 - 0.5, y_avss)
iref_x = [mirror[column].gates[0] for column in range(1, 8)]

nbp_x, vbnc_low_x = [], []
for column, device in cascode.items():
    device.gate_bar("bottom")
    vbnc_low_x.append(device.gate_to(y_vbnc_low))
    source = device.strips[0]
    box(M1, source - 0.08, mirror[column].top, source + 0.08, device.bottom)
    if roles[column] == "xm7":
        via1(source, y_nbp)
        nbp_x.append(source)
        vbp_x.append(device.strip_to(1, y_vbp))
    elif roles[column] == "xm11":
        vbcm_x.append(device.strip_to(1, y_vbcm))
    else:
        iref_top = device.strip_to(1, y_iref_top)
span(y_nbp, nbp_x)
xm3_drain = mirror[2].strips[1]
box(M1, xm3_drain - 0.08, mirror[2].top, xm3_drain + 0.08, y_vbpc)
via1(xm3_drain, y_vbpc)
vbpc_x.append(xm3_drain)

xm6 = Mos("nmosHV", CASCODE_DIODE, mirror[0].strips[1] - 0.15, cascode_y)
xm6.gate_bar("bottom")
xm6.diode()
vbnc_low_x.append(xm6.gate_to(y_vbnc_low))
box(M1, xm6.strips[0] - 0.08, mirror[0].top, xm6.strips[0] + 0.08, xm6.bottom)
vbnc_drop = xm6.right + 1.2
drop(vbnc_drop, y_vbnc_low, y_vbnc)
vbnc_low_x.append(vbnc_drop)
vbnc_x.append(vbnc_drop)
span(y_vbnc_low, vbnc_low_x)
drop(iref_top, y_iref_top, y_iref)
iref_x.append(iref_top)

# GATE-LINE FILTER
# XR1 is one straight rppd along the bottom, so no bend enters its extracted length. Its right
# head takes iref and its left head vbn.
filter_x = ring_x1 + 2.4 + 100
place("rppd", {"w": "0.5u", "l": "100u", "b": "0", "ps": "0.18u"}, filter_x, filter_y, rotation=db.Trans.R90)
head_y = filter_y + 0.25
iref_head, vbn_head = filter_x + 0.28, filter_x - 100.28
via1(iref_head, head_y)
wire(M2, [(iref_head, head_y), (iref_head, y_iref)])
iref_x.append(iref_head)
span(y_iref, iref_x)
vbn_x = 1.5
via1(vbn_head, head_y)
wire(M2, [(vbn_head, head_y), (vbn_x, head_y)])

# SUBSTRATE RING ON AVSS
ring("ptap1", ring_x1, ring_y1, ring_x2, ring_y2)
place("ptap1", {"w": "1u", "l": f"{round(ring_y2 - 1.4 - nwell_y1 + 0.4, 3)}u"}, separator_x, nwell_y1 - 0.4)
box(M1, separator_x + 0.1, ring_y2 - 2.0, separator_x + 0.9, ring_y2 - 0.5)

# TOP BUSES AND PINS
top_pins = {"vbcm": 12.0, "vbp": 30.0, "vbpc": 50.0, "vbnc": 70.0}
for name, bus, xs in (("vbcm", y_vbcm, vbcm_x), ("vbp", y_vbp, vbp_x), ("vbpc", y_vbpc, vbpc_x), ("vbnc", y_vbnc, vbnc_x)):
    x = top_pins[name]
    span(bus, xs + [x])
    stack(x, bus, "Metal2")
    edge_pin(name, "top", x - 0.4, bus - 0.4, x + 0.4, ring_y2)
drop(vbn_x, head_y, y_vbnc + 1.2)
stack(vbn_x, y_vbnc + 1.2, "Metal3")
edge_pin("vbn", "top", vbn_x - 0.4, y_vbnc + 0.8, vbn_x + 0.4, ring_y2)

en_pin = ring_x2 - 2.2
span(y_en, en_x + [en_pin])
stack(en_pin, y_en, "Metal2")
edge_pin("en", "right", en_pin - 0.4, y_en - 0.4, ring_x2, y_en + 0.4)

iref_pin = 100.0
stack(iref_pin, y_iref, "Metal2")
edge_pin("iref", "bottom", iref_pin - 0.4, ring_y1, iref_pin + 0.4, y_iref + 0.4)

supply_y = 15.0
stack(nwell_x1 + 0.5, supply_y, "Metal1", 2, 4)
edge_pin("avdd", "left", ring_x1, supply_y - 1.6, nwell_x1 + 1.0, supply_y + 1.6)
stack(ring_x2 - 0.5, supply_y, "Metal1", 2, 4)
edge_pin("avss", "right", ring_x2 - 3.0, supply_y - 1.6, ring_x2, supply_y + 1.6)

draw_pins()
layout.write(sys.argv[1])
