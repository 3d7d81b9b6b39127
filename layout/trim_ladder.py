import math
import sys

import klayout.db as db

from drawing import (CONT, M1, M2, M3, POLY, VIA1, VIA2, VIA3, box, cut, draw_pins, edge_pin, layout,
                     place, ring, start, stubs, um)

top = start("trim_ladder")

# Vias of the wide straps sit on one grid of 0.48 um over the whole cell, so two fills that
# overlap give the same cuts and every array keeps the 0.29 um space of large arrays.
VIA_PITCH = 0.48
cuts = {VIA1: set(), VIA2: set(), VIA3: set()}


def fill(cut_layer, x1, y1, x2, y2, enclosure=0.06):
    margin = enclosure + 0.095
    columns = range(math.ceil((x1 + margin) / VIA_PITCH), math.floor((x2 - margin) / VIA_PITCH) + 1)
    rows = range(math.ceil((y1 + margin) / VIA_PITCH), math.floor((y2 - margin) / VIA_PITCH) + 1)
    for i in columns:
        for j in rows:
            cuts[cut_layer].add((i, j))


def plate(x1, y1, x2, y2):
    """Metal2 and Metal3 over each other, joined by a full Via2 array."""
    box(M2, x1, y1, x2, y2)
    box(M3, x1, y1, x2, y2)
    fill(VIA2, x1, y1, x2, y2)


def stack(x, y):
    """Single cuts from Metal1 up to Metal3, for a Metal4 stub."""
    for layer, below in ((VIA1, M1), (VIA2, M2), (VIA3, M3)):
        cut(layer, x, y)
        box(below, x - 0.195, y - 0.195, x + 0.195, y + 0.195)


# SIZES
# The switch is the schematic's 480/0.45 um in 48 fingers of 10 um; the kit's cell puts its
# source and drain strips every l + 0.38 um. Ru is a 4 x 2.8 um rppd, R0 one straight strip
# of 2 x 131 um.
SWITCH = {"w": "480u", "l": "0.45u", "ng": "48"}
FINGERS, FINGER_PITCH, SWITCH_WIDTH, SWITCH_HEIGHT = 48, 0.83, 40.14, 10.0
STRIP = {"w": "4u", "l": "2.8u", "b": "0", "ps": "0.18u"}
STRIP_WIDTH, STRIP_LENGTH = 4.0, 2.8
R0 = {"w": "2u", "l": "131u", "b": "0", "ps": "0.18u"}
R0_LENGTH, R0_WIDTH = 131.0, 2.0

# FLOORPLAN
# From the bottom: the ring, the gate bars, the five switches in one row, the zone of tap
# plates, the row of strips and R0 lying along the top of the row.
gap = 4.0
switch_y = 3.0
switch_x = [3.0 + k * (SWITCH_WIDTH + gap) for k in range(5)]
lower_bus = (switch_y + 0.2, switch_y + 4.7)
upper_bus = (switch_y + 5.3, switch_y + 9.8)
zone_bottom = switch_y + SWITCH_HEIGHT + 0.4
row_y = zone_bottom + 4.6
zone_top = row_y - 0.13
strap_depth = 2.2
pitch = 4.9
row_x = 10.0
r0_y = row_y + STRIP_LENGTH + 2.2
width = switch_x[-1] + SWITCH_WIDTH + 3.6
height = r0_y + R0_WIDTH + 2.2

ring("ptap1", 0, 0, width, height)

# SWITCHES
# Even strips go to the node above the segment (upper bus), odd strips to the node below
# (lower bus). Every Metal1 strip is widened to 0.3 um and carries a column of Via1 cuts
# under its own bus. A poly bar under the fingers takes the gate to a Metal4 stub.
NODES = ["n16", "n8", "n4", "n2", "n1", "avss"]
PORTS = ["trim4", "trim3", "trim2", "trim1", "trim0"]
bar_y = switch_y - 0.39
for x0, port in zip(switch_x, PORTS):
    place("nmosHV", SWITCH, x0, switch_y)
    for k in range(FINGERS + 1):
        xc = x0 + 0.15 + k * FINGER_PITCH
        box(M1, xc - 0.15, switch_y, xc + 0.15, switch_y + SWITCH_HEIGHT)
        y1, y2 = upper_bus if k % 2 == 0 else lower_bus
        y = y1 + 0.2
        while y + 0.2 <= y2:
            cut(VIA1, xc, y)
            y += 0.41
    gates = [x0 + 0.34 + 0.225 + k * FINGER_PITCH for k in range(FINGERS)]
    box(POLY, gates[0] - 0.225, bar_y - 0.21, gates[-1] + 0.225, bar_y + 0.21)
    for xc in gates:
        box(CONT, xc - 0.08, bar_y - 0.08, xc + 0.08, bar_y + 0.08)
    box(M1, gates[0] - 0.13, bar_y - 0.13, gates[-1] + 0.13, bar_y + 0.13)
    gate_x = gates[FINGERS // 2]
    stack(gate_x, bar_y)
    edge_pin(port, "bottom", gate_x - 0.4, 0, gate_x + 0.4, bar_y + 0.4)

# Buses and the bars in the gaps. The bar between two switches joins the lower bus of the
# left one to the upper bus of the right one, the node that the two share.
left_end = {}
for index, x0 in enumerate(switch_x):
    x1 = x0 + SWITCH_WIDTH
    if index == 0:
        upper_from = x0
    else:
        upper_from = x0 - gap + 0.45
        plate(upper_from, lower_bus[0], x0 - 0.45, upper_bus[1])
    lower_to = x1 + gap - 0.45 if index < 4 else x1 + 3.3
    plate(upper_from, upper_bus[0], x1, upper_bus[1])
    plate(x0, lower_bus[0], lower_to, lower_bus[1])
    left_end[NODES[index]] = upper_from

# ROW OF STRIPS
# Dummy, 31 Ru strips, dummy, all at one pitch. The strips are joined in series by Metal1
# straps that alternate between the bottom and the top ends, so that every node that a
# switch needs (n16, n8, n4, n2, n1) is a bottom strap facing the switches.
for k in range(33):
    place("rppd", STRIP, row_x + k * pitch, row_y)


def strip_x(k):
    return row_x + k * pitch


# The bottom straps reach down far enough for four rows of Via1 where they are taps.
def strap(first, last, where):
    y1, y2 = (row_y - strap_depth, row_y - 0.13) if where == "bottom" else \
        (row_y + STRIP_LENGTH + 0.13, row_y + STRIP_LENGTH + 1.17)
    box(M1, strip_x(first) + 0.02, y1, strip_x(last) + STRIP_WIDTH - 0.02, y2)
    return strip_x(first) + 0.02, y1, strip_x(last) + STRIP_WIDTH - 0.02, y2


taps = {"n16": strap(1, 1, "bottom")}
for k in range(2, 31, 2):
    straps = strap(k, k + 1, "bottom")
    for node, boundary in (("n8", 16), ("n4", 24), ("n2", 28), ("n1", 30)):
        if k == boundary:
            taps[node] = straps
for k in range(1, 30, 2):
    strap(k, k + 1, "top")
avss_top = strap(31, 32, "top")
dummy_left = [strap(0, 0, "bottom"), strap(0, 0, "top")]
dummy_right = strap(32, 32, "bottom")

# Dummies and the top of strip 31 go to avss. The dummies' straps reach the ring on Metal1.
for x1, y1, x2, y2 in dummy_left:
    box(M1, 0.1, y1 + 0.2, x2, y2 - 0.2)
box(M1, dummy_right[0], dummy_right[1] + 0.2, width - 0.1, dummy_right[3] - 0.2)

# TAP PLATES
# Each node owns one stretch of the zone between the switches and the row, from the end of
# the tap on its left to the end of its own tap. Its plate rises from its switch's upper bus
# wherever that stretch lies over the bus.
stretch_from = switch_x[0]
for index, node in enumerate(NODES[:5]):
    tap = taps[node]
    bus_from, bus_to = left_end[node], switch_x[index] + SWITCH_WIDTH
    stretch_to = bus_to if node in ("n16", "n1") else tap[2] + 0.3
    plate(stretch_from, zone_bottom, stretch_to, zone_top)
    rise_from, rise_to = max(stretch_from, bus_from), min(stretch_to, bus_to)
    plate(rise_from, upper_bus[0], rise_to, zone_top)
    fill(VIA1, tap[0], tap[1], tap[2], tap[3])
    stretch_from = stretch_to + 0.6

# R0
# Lying along the top of the row, rotated so that its current runs along x. Its left end is
# n16 and goes down beside the left dummy, its right end is rtop.
r0_x = row_x - 1.5
place("rppd", R0, r0_x, r0_y + R0_WIDTH, rotation=db.Trans.R270)
head_y = (r0_y + 0.02, r0_y + R0_WIDTH - 0.02)
box(M1, row_x - 5.0, head_y[0], r0_x - 0.13, head_y[1])
fill(VIA1, row_x - 5.0, head_y[0], r0_x - 0.7, head_y[1])
plate(row_x - 5.0, zone_bottom, row_x - 1.9, head_y[1])

rtop_x = r0_x + R0_LENGTH + 1.6
box(M1, r0_x + R0_LENGTH + 0.13, head_y[0], rtop_x + 0.9, head_y[1])
fill(VIA1, r0_x + R0_LENGTH + 0.7, head_y[0], rtop_x + 0.9, head_y[1])
plate(r0_x + R0_LENGTH + 0.7, head_y[0], rtop_x + 0.9, head_y[1])
fill(VIA3, rtop_x - 0.4, head_y[0], rtop_x + 0.4, head_y[1], 0.05)
edge_pin("rtop", "top", rtop_x - 0.4, head_y[0], rtop_x + 0.4, height)

# AVSS
# The lower bus of the bit-0 switch runs on into a bar beside the ring, which also takes the
# top of strip 31 and carries the pin.
bar_from = switch_x[-1] + SWITCH_WIDTH + 0.45
band_top = r0_y + R0_WIDTH + 0.5
box(M1, avss_top[0], avss_top[1], avss_top[2], band_top)
plate(bar_from, lower_bus[0], width - 0.3, band_top)
plate(avss_top[0], avss_top[1], width - 0.3, band_top)
fill(VIA1, avss_top[0], avss_top[1], avss_top[2], band_top)
fill(VIA1, width - 0.9, lower_bus[0], width - 0.1, band_top, 0.05)
fill(VIA3, width - 3.0, lower_bus[0], width - 0.3, lower_bus[1])
edge_pin("avss", "right", width - 3.0, lower_bus[0], width, lower_bus[1])

# CUTS
for layer, points in cuts.items():
    for i, j in points:
        cut(layer, i * VIA_PITCH, j * VIA_PITCH)

# PORTS
# The ring's pSD reaches 0.03 um beyond its active, so the outline is taken from the cell.
# The cell is then moved so that the outline starts at the origin.
outline = draw_pins()
top.transform(db.Trans(-um(outline.left), -um(outline.bottom)))

print(f"trim_ladder: {outline.width():.2f} x {outline.height():.2f} um", file=sys.stderr)
for text, side, (x1, y1, x2, y2) in stubs:
    print(f"  {text:6s} {side:7s} x {(x1 + x2) / 2 - outline.left:7.2f} y {(y1 + y2) / 2 - outline.bottom:6.2f}"
          f"  {x2 - x1:.2f} x {y2 - y1:.2f}", file=sys.stderr)
layout.write(sys.argv[1])
