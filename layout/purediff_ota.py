import sys

import klayout.db as db

from drawing import (M2, M3, M4, TM2, VIA1, VIA2, VIA3, box, cut, layout, port, ring, start, um, via,
                     via_stack, wire)

# The chopped variant is the same top with ota_core_chop in place of ota_core and chop_clock
# beside it.
CHOPPED = "--chopped" in sys.argv[2:]
top = start("purediff_ota_chop" if CHOPPED else "purediff_ota")
PHASES = ("straight_n", "cross_n", "straight_p", "cross_p") if CHOPPED else ()

SIGNAL = 0.6            # every wire between leaves
SUPPLY = 3.0            # supply straps from the leaves to the trunks
TRUNK = 4.5             # TopMetal2 trunks, kept at 5 um or less so that 2 um spacing holds


# LEAVES
# Each leaf's GDS is copied in whole, and its ports are found from the Metal4 pin shapes and
# labels that every leaf draws at its edge.
class Leaf:
    def __init__(self, name):
        source = db.Layout()
        source.read(f"build/gds/{name}.gds")
        origin = source.top_cell()
        self.cell = layout.create_cell(name)
        self.cell.copy_tree(origin)
        self.outline = origin.dbbox()
        self.width, self.height = self.outline.width(), self.outline.height()
        shapes = [shape.dbox for shape in origin.shapes(source.layer(50, 2)).each()]
        self.pins = {}
        for text in origin.shapes(source.layer(50, 25)).each():
            point = db.DPoint(text.dtext.x, text.dtext.y)
            self.pins[text.text_string] = next(shape for shape in shapes if shape.contains(point))

    def place(self, x, y):
        self.dx, self.dy = x - self.outline.left, y - self.outline.bottom
        top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans(um(self.dx), um(self.dy))))
        self.left, self.bottom = x, y
        self.right, self.top = x + self.width, y + self.height

    def pin(self, net):
        return self.pins[net].moved(self.dx, self.dy)

    def side(self, net):
        shape = self.pin(net)
        for name, distance in (("left", shape.left - self.left), ("right", self.right - shape.right),
                               ("top", self.top - shape.top), ("bottom", shape.bottom - self.bottom)):
            if abs(distance) < 0.01:
                return name

    def end(self, net, outside=2.0):
        """Where a wire joins the pin. A side pin is carried out on Metal4, so that the via to
        a Metal3 run lands in the channel and never on the leaf's own Metal3."""
        shape, side = self.pin(net), self.side(net)
        if side == "left":
            box(M4, shape.left - outside - 0.3, shape.bottom, shape.left, shape.top)
            return shape.left - outside, shape.center().y
        if side == "right":
            box(M4, shape.right, shape.bottom, shape.right + outside + 0.3, shape.top)
            return shape.right + outside, shape.center().y
        if side == "top":
            return shape.center().x, shape.top - 0.3
        return shape.center().x, shape.bottom + 0.3


# WIRES
# Vertical runs are on Metal4 and horizontal runs on Metal3, with a via at every turn and
# where a Metal3 run meets a leaf's Metal4 pin.
def via3(x, y):
    via(VIA3, M3, M4, x, y, pad=SIGNAL)


def route(*points):
    layers = [M4 if abs(x1 - x2) < 1e-6 else M3 for (x1, _), (x2, _) in zip(points, points[1:])]
    for layer, start_point, end_point in zip(layers, points, points[1:]):
        wire(layer, [start_point, end_point], SIGNAL)
    for index, point in enumerate(points):
        touching = layers[max(index - 1, 0):index + 1]
        if M3 in touching:
            via3(*point)


def tie(x, y):
    """The ring's Metal1 up to a Metal3 strap that crosses it."""
    cut(VIA1, x, y)
    box(M2, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    cut(VIA2, x, y)


def stack(x, y, bottom="Metal3", columns=4):
    via_stack(x, y, bottom, "TopMetal2", columns, columns, vt1_columns=2, vt1_rows=2, vt2_columns=2,
              vt2_rows=2)


def supply(leaf, net, trunk_x, track_y=None):
    """A leaf's supply pin to its trunk: Metal3 across, then a stack up to TopMetal2."""
    x, y = leaf.end(net)
    shape = leaf.pin(net)
    if track_y is not None:
        box(M4, x - SUPPLY / 2, min(y, track_y), x + SUPPLY / 2, max(y, track_y))
        y = track_y
        vias = [(x + offset, y) for offset in (-1.0, 0.0, 1.0)]
    else:
        vias = [(x, shape.center().y + offset) for offset in (-1.0, 0.0, 1.0)]
    for point in vias:
        via3(*point)
    box(M3, min(x, trunk_x) - SUPPLY / 2, y - SUPPLY / 2, max(x, trunk_x) + SUPPLY / 2, y + SUPPLY / 2)
    stack(trunk_x, y)


core, cmfb, bias, reference, regulator, ladder = (
    Leaf(name) for name in ("ota_core_chop" if CHOPPED else "ota_core", "cmfb_amp", "bias_gen", "bias_ref",
                            "ref_amp", "trim_ladder"))

# FLOORPLAN
# The reference sits in the bottom left corner, inside its own substrate ring, with the
# ladder under it. bias_gen and the core stand above it, right-aligned, and cmfb_amp is
# beside the core with its top level with the core's, so the outputs leave at the top right.
# The left channel holds the avss and avdd trunks, the middle channel the signals between
# the columns and two more trunks.
AVSS_LEFT, AVDD_LEFT = 0.0, 6.5                      # left edges of the left trunks
left_column = AVDD_LEFT + TRUNK + 3.0
row_width = reference.width + 10.0 + regulator.width
ladder_y = 2.0
row_y = ladder_y + ladder.height + 10.0
bias_y = row_y + reference.height + 8.5
core_y = bias_y + bias.height + 14.0 + 1.5 * len(PHASES)
height = core_y + core.height + 11.0
middle = left_column + row_width + 6.0                 # middle channel
TRACK_CMC, TRACK_VBCM, TRACK_VOCM, TRACK_OUTP = (middle + 1.0 + 2.0 * k for k in range(4))
TRACK_PHASES = [middle + 9.0 + 2.0 * k for k in range(len(PHASES))]
AVDD_MIDDLE, AVSS_MIDDLE = middle + 9.0 + 2.0 * len(PHASES), middle + 15.5 + 2.0 * len(PHASES)
cmfb_x = middle + 22.0 + 2.0 * len(PHASES)
width = cmfb_x + cmfb.width + 2.0

ladder.place(left_column + 36.0, ladder_y)
reference.place(left_column, row_y)
regulator.place(left_column + reference.width + 10.0, row_y)
bias.place(left_column + row_width - bias.width, bias_y)
core.place(left_column + row_width - core.width, core_y)
cmfb.place(cmfb_x, core.top - cmfb.height)

# SUPPLY TRUNKS AND STRAPS
# avss comes in along the bottom edge and up the avss trunks, avdd along the top edge and down
# the avdd trunks, so the two networks interleave without crossing on TopMetal2.
port("avss", 0.0, 0.0, width, TRUNK, TM2)
port("avdd", 0.0, height - TRUNK, width, height, TM2)
for x in (AVSS_LEFT, AVSS_MIDDLE):
    box(TM2, x, 0.0, x + TRUNK, height - TRUNK - 2.0)
for x in (AVDD_LEFT, AVDD_MIDDLE):
    box(TM2, x, TRUNK + 2.0, x + TRUNK, height)

centre = TRUNK / 2
supply(reference, "avss", AVSS_LEFT + centre)
supply(reference, "avdd", AVDD_LEFT + centre)
supply(regulator, "avss", AVSS_MIDDLE + centre, track_y=row_y - 5.5)
supply(regulator, "avdd", AVDD_MIDDLE + centre, track_y=regulator.top + 4.0)
supply(bias, "avdd", AVDD_LEFT + centre)
supply(bias, "avss", AVSS_MIDDLE + centre)
supply(core, "avdd", AVDD_LEFT + centre)
supply(core, "avss", AVSS_MIDDLE + centre)
supply(cmfb, "avss", AVSS_MIDDLE + centre)
supply(cmfb, "avdd", AVDD_MIDDLE + centre)
x, y = ladder.end("avss")
route((x, y), (ladder.right + 4.0, y), (ladder.right + 4.0, TRUNK - 0.5))
stack(ladder.right + 4.0, TRUNK - 0.5, bottom="Metal4")

# SUBSTRATE RING AROUND THE REFERENCE
# Tied to avss through the reference's own avss strap, which crosses its left side.
ring_left, ring_right = left_column - 4.0, left_column + row_width + 3.0
ring("ptap1", ring_left, row_y - 4.0, ring_right, row_y + reference.height + 3.0)
for offset in (-1.0, 0.0, 1.0):
    tie(ring_left + 0.5, reference.pin("avss").center().y + offset)

# REFERENCE
for net in ("da", "db", "pg", "ng"):
    box(M4, reference.right - 0.1, reference.pin(net).bottom, regulator.left + 0.1, reference.pin(net).top)
x_iref, y_iref = reference.end("iref")
route((x_iref, y_iref), (x_iref, bias_y - 4.0), (bias.end("iref")[0], bias_y - 4.0), bias.end("iref"))
x_rs, y_rs = reference.end("rs")
route((x_rs, y_rs), (x_rs, row_y - 9.0), (ladder.end("rtop")[0], row_y - 9.0), ladder.end("rtop"))

# ENABLE
# en also holds bias_gen's lines at the rails in standby. It leaves the reference's edge pin
# under the ladder and climbs beside the reference's ring to bias_gen's pin.
X_EN = middle - 2.0
x, y = bias.end("en")
route((reference.end("en")[0], 1.0), (X_EN, 1.0), (X_EN, y), (x, y))

# BIAS LINES UNDER THE CORE
# Tracks of the channel between bias_gen and the core, from the bottom up.
channel = [bias.top + 1.5 + 1.5 * k for k in range(7)]
for net, track in (("vbn", channel[0]), ("vbnc", channel[1])):
    x_core, y_core = core.end(net)
    x_bias, y_bias = bias.end(net)
    route((x_core, y_core), (x_core, track), (x_bias, track), (x_bias, y_bias))
for net, track, x_gap in (("vbp", channel[3], core.left - 6.0), ("vbpc", channel[4], core.left - 8.0)):
    x_core, y_core = core.end(net)
    x_bias, y_bias = bias.end(net)
    route((x_core, y_core), (x_gap, y_core), (x_gap, track), (x_bias, track), (x_bias, y_bias))

# COMMON-MODE LOOP AND ITS BIAS
x, y = core.end("cmc")
route((x, y), (x, channel[2]), (TRACK_CMC, channel[2]), (TRACK_CMC, cmfb.end("cmc")[1]), cmfb.end("cmc"))
x, y = bias.end("vbcm")
route((x, y), (x, channel[5]), (TRACK_VBCM, channel[5]), (TRACK_VBCM, cmfb.end("vbcm")[1]), cmfb.end("vbcm"))

# PINS AT THE EDGES
# Each signal port runs straight out to the boundary on Metal4 and is labelled over its last
# 2 um there.
def edge_port(net, x, y, edge):
    """A Metal4 run from (x, y) that ends flush with the top or bottom boundary."""
    end = height - SIGNAL / 2 if edge == "top" else SIGNAL / 2
    route((x, y), (x, end))
    y1, y2 = (height - 2.0, height) if edge == "top" else (0.0, 2.0)
    port(net, x - SIGNAL / 2, y1, x + SIGNAL / 2, y2)


for leaf, nets, edge in ((core, ("inp", "inn"), "top"), (cmfb, ("outp", "outn"), "top"),
                         (reference, ("en", "itest"), "bottom"),
                         (ladder, ("trim4", "trim3", "trim2", "trim1", "trim0"), "bottom")):
    for net in nets:
        edge_port(net, *leaf.end(net), edge)

# OUTPUTS AND VOCM
# The core's outp and outn join cmfb_amp's output pins in the top channel.
x, y = core.end("outp")
route((x, y), (TRACK_OUTP, y), (TRACK_OUTP, core.top + 2.5), (cmfb.end("outp")[0], core.top + 2.5))
x, y = core.end("outn")
route((x, y), (core.left - 4.0, y), (core.left - 4.0, core.top + 5.0), (cmfb.end("outn")[0], core.top + 5.0))
x, y = cmfb.end("vocm")
route((x, y), (TRACK_VOCM, y))
edge_port("vocm", TRACK_VOCM, y, "top")


# CHOPPER PHASES
# chop_clock sits under cmfb_amp, on the side of the core away from inp and inn, with supply
# straps of its own to the middle trunks. Each phase line climbs the middle channel on its own
# track and reaches the core's bottom edge through the channel under the core.
if CHOPPED:
    clock = Leaf("chop_clock")
    clock.place(cmfb_x, ladder_y + ladder.height + 12.0)
    supply(clock, "avdd", AVDD_MIDDLE + centre)
    supply(clock, "avss", AVSS_MIDDLE + centre)
    for k, net in enumerate(PHASES):
        x_core, y_core = core.end(net)
        x_clock, y_clock = clock.end(net)
        upper, lower = channel[0] + 1.5 * (7 + k), clock.top + 2.0 + 1.5 * k
        route((x_core, y_core), (x_core, upper), (TRACK_PHASES[k], upper), (TRACK_PHASES[k], lower),
              (x_clock, lower), (x_clock, y_clock))

    # en joins the enable run under the ladder, and chop leaves straight down.
    x, y = clock.end("en")
    route((x, y), (x, 1.0), (X_EN, 1.0))
    edge_port("chop", *clock.end("chop"), "bottom")

layout.write(sys.argv[1])
