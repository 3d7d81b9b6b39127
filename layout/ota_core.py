import sys

from drawing import (M1, M2, Mos, box, draw_pins, drop, height, layout, ring, span, start, via1, via2,
                     via3, via_pin, width, wire)

SIDES = (-1, 1)


# PORT PINS
# Each port is taken up to Metal4 and out to the cell's edge, where the top connects.
def pin(net, side, x, y, stack=True):
    if stack:
        via2(x, y)
    via3(x, y)
    via_pin(net, side, x, y)


def supply_pin(net, side, x, y):
    """A 3 um pin on a ring's side bar, fed by three via stacks from its Metal1."""
    for offset in (-1.0, 0.0, 1.0):
        via1(x, y + offset)
        via2(x, y + offset)
        via3(x, y + offset)
    via_pin(net, side, x, y, 3.0)


def ring_tie(x1, x2, bus_y):
    """Joins a bus to both sides of a ring."""
    for x in (x1 + 0.5, x2 - 0.5):
        via1(x, bus_y)
    wire(M2, [(x1 + 0.5, bus_y), (x2 - 0.5, bus_y)])


# SIZES
# Width and length in um and fingers, as in the schematic. The pair is drawn as four units a
# device and a half-width dummy at each end.
PAIR_UNIT = (100, 0.8, 4)
PAIR_DUMMY = (50, 0.8, 2)
SINK_CMFB = (58.4, 4, 4)
SINK_FIXED = (85.6, 4, 4)
NMOS_CASCODE = (56, 1, 4)
PMOS_CASCODE = (140, 1, 14)
TAIL = (224, 2, 14)
TOP_SOURCE = (56, 2, 7)


class Core:
    """The folded-cascode core. The chopped core (layout/ota_core_chop.py) draws its switches
    through the room and the three hooks below."""
    name = "ota_core"
    nmos_y = 5.6                # NMOS row, above its three gate buses
    switch_room = 0.0           # between each fixed sink and its cascode
    room_above_pair = 0.0       # between the pair's ring and the top row's
    top_tracks = 0              # tracks under the top row's drain bus
    top_room = 0.0              # beyond each top source
    room_over_vbp = 0.0         # above the vbp bus

    def draw(self):
        start(self.name)
        self.nmos_row()
        self.input_pair()
        self.pmos_cascodes()
        self.top_row()
        draw_pins()

    # HOOKS
    def cascode_sources(self, side, cascode):
        """Wires the NMOS cascode's source and returns the strips that join the folding bus."""
        return [cascode.strip_to(k, self.y_fold) for k in cascode.even()]

    def pair_pins(self):
        pin("inp", "top", -9.0, self.y_inp)
        pin("inn", "top", 9.0, self.y_inn)

    def top_node(self, side, source, drains):
        """Joins a top source's drains to its PMOS cascode's source."""
        span(self.y_drain, drains + [self.top_drop[side]])
        drop(self.top_drop[side], self.y_drain, self.y_top_pmos)

    # NMOS ROW IN A PTAP RING ON AVSS
    # From the centre outwards on each side: the CMFB sink, the fixed sink and the cascode.
    # Sink sources are the even strips, the odd strips drain into the folding node. The
    # cascode's odd strips are the output, so the output sees the smaller drain.
    def nmos_row(self):
        nmos_y = self.nmos_y
        y_vbnc, y_vbn, y_cmc = nmos_y - 3.4, nmos_y - 2.4, nmos_y - 1.4
        nmos_top = nmos_y + max(height(SINK_CMFB), height(SINK_FIXED), height(NMOS_CASCODE))
        y_avss, y_fold, y_out = nmos_top + 0.95, nmos_top + 1.95, nmos_top + 2.95
        nmos_ring = y_out + 2.2
        cascode_x = 1.5 + width(SINK_CMFB) + 2.0 + width(SINK_FIXED) + 2.0 + self.switch_room
        nmos_edge = cascode_x + width(NMOS_CASCODE) + 2.7
        ring("ptap1", -nmos_edge, 0, nmos_edge, nmos_ring)
        ring_tie(-nmos_edge, nmos_edge, y_avss)
        supply_pin("avss", "right", nmos_edge - 0.5, 12.0)
        self.y_avss, self.y_fold, self.y_out, self.nmos_ring = y_avss, y_fold, y_out, nmos_ring

        nmos_out, gate_x = {}, {"cmc": [], "vbn": [], "vbnc": []}
        for side in SIDES:
            cmfb_sink = Mos("nmosHV", SINK_CMFB, 1.5, nmos_y, side)
            fixed_sink = Mos("nmosHV", SINK_FIXED, cmfb_sink.outer + 2.0, nmos_y, side)
            cascode = Mos("nmosHV", NMOS_CASCODE, fixed_sink.outer + 2.0 + self.switch_room, nmos_y, side)
            for device, bus, net in ((cmfb_sink, y_cmc, "cmc"), (fixed_sink, y_vbn, "vbn"), (cascode, y_vbnc, "vbnc")):
                device.gate_bar("bottom")
                gate_x[net].append(device.gate_to(bus, device.ng // 2))
            fold = []
            for sink in (cmfb_sink, fixed_sink):
                for k in sink.even():
                    sink.strip_to(k, y_avss)
                fold += [sink.strip_to(k, y_fold) for k in sink.odd()]
            fold += self.cascode_sources(side, cascode)
            nmos_out[side] = [cascode.strip_to(k, y_out) for k in cascode.odd()]
            span(y_fold, fold)
        for net, bus in (("cmc", y_cmc), ("vbn", y_vbn), ("vbnc", y_vbnc)):
            span(bus, gate_x[net])
        pin("vbn", "bottom", -8.0, y_vbn)
        pin("cmc", "bottom", 0.0, y_cmc)
        pin("vbnc", "bottom", 8.0, y_vbnc)
        self.nmos_out = nmos_out

    # INPUT PAIR, COMMON CENTROID
    # One row of eight units, A B B A A B B A, with XM2 on A (inp, foldn) and XM3 on B (inn,
    # foldp), and a dummy at each end. The row is drawn half by half, so the right half mirrors
    # the left. The well and its ntap ring are on tail, the pair's body.
    def input_pair(self):
        mid_ring = self.nmos_ring + 3.0
        y_foldp, y_foldn, y_tail = mid_ring + 1.9, mid_ring + 2.9, mid_ring + 3.9
        pair_y = mid_ring + 5.0
        mid_top = pair_y + max(height(PAIR_UNIT), height(PMOS_CASCODE))
        y_inn, y_inp = mid_top + 1.55, mid_top + 2.55
        mid_ring_top = y_inp + 2.1
        unit_pitch = width(PAIR_UNIT) + 0.8
        pair_edge = 0.4 + 4 * unit_pitch + width(PAIR_DUMMY) + 3.66
        ring("ntap1", -pair_edge, mid_ring, pair_edge, mid_ring_top)
        ring_tie(-pair_edge, pair_edge, y_tail)
        self.mid_ring, self.pair_y, self.mid_ring_top = mid_ring, pair_y, mid_ring_top
        self.y_foldp, self.y_foldn, self.y_tail, self.y_inn, self.y_inp = y_foldp, y_foldn, y_tail, y_inn, y_inp
        self.unit_pitch, self.pair_edge = unit_pitch, pair_edge

        self.pair_gates = {"inp": [], "inn": []}
        self.pair_drains = {"foldn": [], "foldp": []}
        for side in SIDES:
            for position, role in enumerate("ABBA"):
                self.pair_unit(side, position, role)
            dummy = Mos("pmosHV", PAIR_DUMMY, 0.4 + 4 * unit_pitch, pair_y, side)
            dummy.gate_bar("top")
            outer = dummy.strips[-1]
            box(M1, min(outer, dummy.gates[-1]) - 0.13, dummy.bar - 0.13, max(outer, dummy.gates[-1]) + 0.13, dummy.bar + 0.13)
            box(M1, outer - 0.08, dummy.top, outer + 0.08, dummy.bar)
            for k in range(dummy.ng + 1):
                dummy.strip_to(k, y_tail)
        for net, bus in (("inp", y_inp), ("inn", y_inn)):
            span(bus, self.pair_gates[net])
        self.pair_pins()
        for net, bus in (("foldn", y_foldn), ("foldp", y_foldp)):
            span(bus, self.pair_drains[net])
        drop(-2 * unit_pitch, y_foldn, self.y_fold)
        drop(2 * unit_pitch, y_foldp, self.y_fold)

    def pair_unit(self, side, position, role):
        unit_pitch, pair_y, pair_gates, pair_drains = self.unit_pitch, self.pair_y, self.pair_gates, self.pair_drains
        y_inp, y_inn, y_tail, y_foldn, y_foldp = self.y_inp, self.y_inn, self.y_tail, self.y_foldn, self.y_foldp
        unit = Mos("pmosHV", PAIR_UNIT, 0.4 + position * unit_pitch, pair_y, side)
        gate, drain = ("inp", "foldn") if role == "A" else ("inn", "foldp")
        unit.gate_bar("top")
        pair_gates[gate].append(unit.gate_to(y_inp if gate == "inp" else y_inn, 1))
        for k in unit.even():
            unit.strip_to(k, y_tail)
        for k in unit.odd():
            pair_drains[drain].append(unit.strip_to(k, y_foldn if drain == "foldn" else y_foldp))

    # PMOS CASCODES, EACH IN ITS OWN WELL
    # The body of each cascode is its source (topn, topp), so each sits in an ntap ring on that
    # node. Sources are the even strips, the outputs the odd ones.
    def pmos_cascodes(self):
        y_out_pmos, y_top_pmos, y_vbpc = self.y_foldn, self.y_tail, self.mid_ring_top + 1.5
        cascode_edge = self.pair_edge + 4.0 + width(PMOS_CASCODE) + 5.16
        cascode_gate, top_drop = {}, {}
        for side in SIDES:
            left, right = sorted((side * (self.pair_edge + 4.0), side * cascode_edge))
            ring("ntap1", left, self.mid_ring, right, self.mid_ring_top)
            ring_tie(left, right, y_top_pmos)
            cascode = Mos("pmosHV", PMOS_CASCODE, self.pair_edge + 6.8, self.pair_y, side)
            cascode.gate_bar("top")
            xc = cascode.gates[-1]
            via1(xc, cascode.bar)
            wire(M2, [(xc, cascode.bar), (xc, y_vbpc)])
            cascode_gate[side] = xc
            for k in cascode.even():
                cascode.strip_to(k, y_top_pmos)
            out = [cascode.strip_to(k, y_out_pmos) for k in cascode.odd()]
            span(y_out_pmos, out)
            out_x = cascode.gates[2]
            drop(out_x, y_out_pmos, self.y_out)
            ends = self.nmos_out[side] + [out_x]
            span(self.y_out, ends)
            pin("outn" if side < 0 else "outp", "left" if side < 0 else "right", out_x, self.y_out, stack=False)
            top_drop[side] = cascode.gates[-3]
        wire(M2, [(cascode_gate[-1], y_vbpc), (cascode_gate[1], y_vbpc)])
        pin("vbpc", "left", cascode_gate[-1], y_vbpc)
        self.y_top_pmos, self.y_vbpc, self.top_drop = y_top_pmos, y_vbpc, top_drop

    # TOP ROW IN AN NTAP RING ON AVDD
    # The tail source sits on the centre line with a top source mirrored on either side.
    def top_row(self):
        top_ring = self.y_vbpc + 1.6 + self.room_above_pair
        y_drain, y_avdd = top_ring + 1.8 + self.top_tracks, top_ring + 2.8 + self.top_tracks
        top_y = top_ring + 4.0 + self.top_tracks
        y_vbp = top_y + max(height(TAIL), height(TOP_SOURCE)) + 1.7
        top_edge = width(TAIL) / 2 + 2.3 + width(TOP_SOURCE) + 2.8 + self.top_room
        ring("ntap1", -top_edge, top_ring, top_edge, y_vbp + 2.1 + self.room_over_vbp)
        ring_tie(-top_edge, top_edge, y_avdd)
        supply_pin("avdd", "left", -top_edge + 0.5, top_ring + 11.1)
        self.top_ring, self.y_drain, self.top_y, self.y_vbp = top_ring, y_drain, top_y, y_vbp

        tail = Mos("pmosHV", TAIL, -width(TAIL) / 2, top_y)
        tail.gate_bar("top")
        middle = tail.ng // 2
        vbp_x = [tail.gate_to(y_vbp, middle - 1), tail.gate_to(y_vbp, middle)]
        for k in tail.even():
            tail.strip_to(k, y_avdd)
        drains = [tail.strip_to(k, y_drain) for k in tail.odd()]
        span(y_drain, drains)
        drop(tail.gates[middle], y_drain, self.y_tail)

        for side in SIDES:
            source = Mos("pmosHV", TOP_SOURCE, width(TAIL) / 2 + 2.3, top_y, side)
            source.gate_bar("top")
            vbp_x.append(source.gate_to(y_vbp, source.ng // 2))
            for k in source.even():
                source.strip_to(k, y_avdd)
            drains = [source.strip_to(k, y_drain) for k in source.odd()]
            self.top_node(side, source, drains)
        span(y_vbp, vbp_x)
        pin("vbp", "left", min(vbp_x), y_vbp)


if __name__ == "__main__":
    Core().draw()
    layout.write(sys.argv[1])
