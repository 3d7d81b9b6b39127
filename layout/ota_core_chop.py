import sys
from collections import defaultdict

from drawing import M3, Mos, draw_pins, drop, height, layout, ring, span, start, via1, via2, width, wire
from ota_core import NMOS_CASCODE, SIDES, Core, pin

# SWITCH SIZES
# Width and length in um and fingers, as in the schematic.
INPUT_SWITCH = (40, 0.45, 4)
FOLD_SWITCH = (20, 0.45, 2)
TOP_SWITCH = (40, 0.4, 4)
SWITCH_GAP = 2.0
TOP_SWITCH_GAP = 2.3        # thick oxide 0.62 um round each pmosHV's active, 0.86 um apart

# PHASE LINES
# The lines run up the core on Metal3 in the gaps between the pair's units, where the strips
# on both sides are on tail, so that none runs along a gate of the pair. A line is given by
# the gap it takes, counted in units from the centre line. Lines whose edges go the same way
# at a chop edge (straight_n with cross_p, cross_n with straight_p) are mirror images, so
# that what they couple into the two halves is alike.
PHASE_GAP = {"straight_n": -1, "cross_p": 1, "cross_n": -3, "straight_p": 3}
BOTTOM_Y = {"straight_n": 2.2, "cross_n": 3.2, "straight_p": 4.2, "cross_p": 5.2}
PIN_X = {"straight_n": 28.0, "cross_n": 32.0, "straight_p": 36.0, "cross_p": 40.0}

# FOLDING CROSS WIRES
# Each folding node leaves the pair's channel at FOLD_EXIT_X on its own half, and runs on a
# Metal2 track between the NMOS ring and the pair's ring to the far half's crossing switch.
FOLD_EXIT_X = 27.0


class ChoppedCore(Core):
    name = "ota_core_chop"
    nmos_y = 9.6
    switch_room = 2 * (width(FOLD_SWITCH) + SWITCH_GAP)
    room_above_pair = 22.65     # CH1's ring of 19.75 um, 3 um from each ring beside it
    top_tracks = 3
    top_room = 2 * (width(TOP_SWITCH) + TOP_SWITCH_GAP)
    room_over_vbp = 2.0

    def draw(self):
        start(self.name)
        self.tracks = defaultdict(list)
        self.fold_landing, self.top_switches = {}, []
        self.nmos_row()
        self.input_pair()
        self.phase_x = {net: gap * self.unit_pitch for net, gap in PHASE_GAP.items()}
        self.fold_cross_wires()
        self.pmos_cascodes()
        self.input_chopper()
        self.top_row()
        self.phase_lines()
        for y, xs in self.tracks.items():
            span(y, xs)
        draw_pins()

    # FOLDING CHOPPER
    # Between each fixed sink and its cascode: the straight switch, whose middle strip is on
    # the folding bus of its own half, then the crossing switch, whose middle strip takes the
    # other half's folding node from a Metal3 line. The outer strips of both and the cascode's
    # sources meet on a short bus over the switches. Gates go to the NMOS lines' tracks under
    # the bias buses.
    def cascode_sources(self, side, cascode):
        first = cascode.outer - width(NMOS_CASCODE) - self.switch_room
        straight = Mos("nmosHV", FOLD_SWITCH, first, self.nmos_y, side)
        cross = Mos("nmosHV", FOLD_SWITCH, straight.outer + SWITCH_GAP, self.nmos_y, side)
        for switch, net in ((straight, "straight_n"), (cross, "cross_n")):
            switch.gate_bar("bottom")
            self.tracks[BOTTOM_Y[net]].append(switch.gate_to(BOTTOM_Y[net], 1))

        y_source = self.nmos_y + height(NMOS_CASCODE) + 0.8
        sources = [switch.strip_to(k, y_source) for switch in (straight, cross) for k in switch.even()]
        span(y_source, sources + [cascode.strip_to(k, y_source) for k in cascode.even()])

        landing = self.nmos_y + height(FOLD_SWITCH) + 1.0
        self.fold_landing[side] = (cross.strip_to(1, landing), landing)
        return [straight.strip_to(1, self.y_fold)]

    # The pair's gate lines are ga and gb here. The inputs leave from the input chopper.
    def pair_pins(self):
        pass

    def fold_cross_wires(self):
        y_gap = self.nmos_ring + 1.5
        exits = {-1: ("foldp", self.y_foldp), 1: ("foldn", self.y_foldn)}
        for side in SIDES:
            net, bus = exits[side]
            x_exit = side * FOLD_EXIT_X
            span(bus, self.pair_drains[net] + [x_exit])
            drop(x_exit, bus, y_gap)
            x_land, y_land = self.fold_landing[side]
            span(y_gap, [x_exit, x_land])
            drop(x_land, y_gap, y_land)

        # foldb's bus runs on past the outer PMOS line, which then crosses both folding buses
        # as its mirror image does.
        span(self.y_foldp, self.pair_drains["foldp"] + [self.phase_x["straight_p"] + 0.5])

    # INPUT CHOPPER IN ITS OWN PTAP RING
    # One row S1 S4 S3 S2 between the pair and the top row, so that ga (left) and gb (right)
    # each see a straight and a crossing switch at mirrored places. Gates face the pair and
    # take the NMOS lines. Sources and drains face the top, where inp and inn leave the cell:
    # odd strips on ga or gb, even strips on the inputs. The inner PMOS line passes up through
    # the middle of the row. Both gate tracks run on past the drops of ga and gb, so each
    # crosses the two alike. The ring is tied to avss by a Metal3 line on the centre line, in
    # the gap between the pair's two middle units.
    def input_chopper(self):
        base = self.mid_ring_top + 3.0
        y_gates = {"straight_n": base + 2.2, "cross_n": base + 3.2}
        row_y = base + 4.6
        row_top = row_y + height(INPUT_SWITCH)
        y_pair_side, y_inp, y_inn = row_top + 0.95, row_top + 1.95, row_top + 2.95
        inner = self.phase_x["cross_p"] + 1.0
        outer = inner + width(INPUT_SWITCH) + SWITCH_GAP
        edge = outer + width(INPUT_SWITCH) + 2.7
        ring("ptap1", -edge, base, edge, y_inn + 2.2)
        via1(0.0, base + 0.5)
        drop(0.0, base + 0.5, self.y_avss)

        inputs = {"inp": [], "inn": []}
        for side in SIDES:
            gate_bus = self.y_inp if side < 0 else self.y_inn
            crossing = Mos("nmosHV", INPUT_SWITCH, inner, row_y, side)
            straight = Mos("nmosHV", INPUT_SWITCH, outer, row_y, side)
            pair_side = []
            for switch, net, source in ((straight, "straight_n", "inp" if side < 0 else "inn"),
                                        (crossing, "cross_n", "inn" if side < 0 else "inp")):
                switch.gate_bar("bottom")
                self.tracks[y_gates[net]].append(switch.gate_to(y_gates[net], switch.ng // 2))
                pair_side += [switch.strip_to(k, y_pair_side) for k in switch.odd()]
                inputs[source] += [switch.strip_to(k, y_inp if source == "inp" else y_inn) for k in switch.even()]
            x_drop = side * (outer - SWITCH_GAP / 2)
            span(y_pair_side, pair_side + [x_drop])
            drop(x_drop, y_pair_side, gate_bus)
            for y in y_gates.values():
                self.tracks[y].append(x_drop + side * 1.0)
        span(y_inp, inputs["inp"])
        span(y_inn, inputs["inn"])
        pin("inp", "top", -9.0, y_inp)
        pin("inn", "top", 9.0, y_inn)
        self.line_top = dict(y_gates)

    # TOP CHOPPER
    # Beyond each top source: the straight switch, then the crossing switch, with their gates
    # on the PMOS lines' tracks over the vbp bus. Odd strips are on the top nodes: the straight
    # switch's on its own source's drain bus, the crossing switch's on a track that the other
    # half's source reaches with its first drain strip. Even strips meet on the bus that drops
    # to the PMOS cascode's source.
    def top_node(self, side, source, drains):
        y_cascode = self.top_ring + 1.8
        y_cross = {-1: self.top_ring + 2.8, 1: self.top_ring + 3.8}
        straight = Mos("pmosHV", TOP_SWITCH, source.outer + TOP_SWITCH_GAP, self.top_y, side)
        cross = Mos("pmosHV", TOP_SWITCH, straight.outer + TOP_SWITCH_GAP, self.top_y, side)
        self.top_switches += [(straight, "straight_p"), (cross, "cross_p")]

        span(self.y_drain, drains + [straight.strip_to(k, self.y_drain) for k in straight.odd()])
        cascode_side = [switch.strip_to(k, y_cascode) for switch in (straight, cross) for k in switch.even()]
        span(y_cascode, cascode_side + [self.top_drop[side]])
        drop(self.top_drop[side], y_cascode, self.y_top_pmos)
        self.tracks[y_cross[side]].append(source.strip_to(1, y_cross[side]))
        self.tracks[y_cross[-side]] += [cross.strip_to(k, y_cross[-side]) for k in cross.odd()]

    def top_row(self):
        super().top_row()
        for net, offset in (("straight_p", 1.0), ("cross_p", 2.0)):
            self.line_top[net] = self.y_vbp + offset
        for switch, net in self.top_switches:
            switch.gate_bar("top")
            self.tracks[self.line_top[net]].append(switch.gate_to(self.line_top[net], switch.ng // 2))

    # PHASE LINES
    # Pins on the bottom edge, right of the bias pins, for the clock cell below and to the
    # right.
    def phase_lines(self):
        for net, x in self.phase_x.items():
            y_bottom, y_top = BOTTOM_Y[net], self.line_top[net]
            pin(net, "bottom", PIN_X[net], y_bottom)
            self.tracks[y_bottom] += [x, PIN_X[net]]
            self.tracks[y_top].append(x)
            via2(x, y_bottom)
            via2(x, y_top)
            wire(M3, [(x, y_bottom), (x, y_top)])


if __name__ == "__main__":
    ChoppedCore().draw()
    layout.write(sys.argv[1])
