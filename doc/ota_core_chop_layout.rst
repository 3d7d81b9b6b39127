Layout of ota_core_chop
=======================

ota_core_chop is drawn by ``layout/ota_core_chop.py``, a KLayout script that places the
kit's PCells (library SG13_dev) and draws every wire itself. It keeps ota_core's floorplan and
reuses its script: ``layout/ota_core.py`` draws the core through a class ``Core``, and the
chopped core is a subclass that makes room between the rows, takes over three hooks (the
cascode's source, the pins of the pair's gate buses and the top node) and adds the three
choppers and the four phase lines. ``make build/gds/ota_core_chop.gds``
writes ``build/gds/ota_core_chop.gds``, which is built and never committed. The cell is
118.04 x 128.62 um (15,182 um2 of drawn area), against 118.0 x 97.0 um for ota_core. No
device size of the schematic changed.

ota_core's script was restructured for this and still draws the same cell. A KLayout XOR of
``build/gds/ota_core.gds`` before and after, over every layer and label, was empty, and the
planted fault ``tests/faults/pair_crossed_gate.patch`` still applies (its hunk moved, its
text did not) and still fails LVS of ota_core.

Floorplan
---------

The cell is ota_core with each chopper on the wires it cuts, mirror-symmetric about the
vertical centre line (x = 0), with the a side (folda, topa, ga) on the left. From the bottom
up:

- The NMOS row sits 4 um higher than in ota_core, over four phase tracks under its bias
  buses. On each side, between the fixed sink and the cascode, stand CH2's straight switch
  (XS5 left, XS6 right) and then its crossing switch (XS8 left, XS7 right), 2 um apart. The
  straight switch's middle strip is on the folding bus of its own half. The crossing switch's
  middle strip takes the other half's folding node, which leaves the pair's channel at
  x = +-27 um, runs on a Metal2 track between the NMOS ring and the pair's ring and drops on
  Metal3 onto that strip. This is the only wire of a folding node that crosses the centre
  line. The outer strips of both switches and the cascode's sources meet on a short bus
  (srcn, srcp) over the switches.
- The input pair is ota_core's, A B B A A B B A, with its gate buses on ga and gb and its
  drains on folda and foldb.
- CH1 sits in its own ptap ring between the pair's ring and the top row, one row ordered S1
  S4 S3 S2. ga (left) and gb (right) each see a straight and a crossing switch at mirrored
  places. The gates face the pair and take the NMOS lines on two tracks inside the ring. The
  odd strips are on ga or gb, which drop on Metal3 to the pair's gate buses, and the even
  strips are on the inp and inn tracks, from which the pins leave to the top edge. The ring
  is tied to avss by a Metal3 line on the centre line down to the NMOS row's avss bus.
- The top row has CH3 beyond each top source: the straight switch (XS9 left, XS10 right),
  then the crossing switch (XS12 left, XS11 right). These pmosHV switches stand 2.3 um apart,
  since the thick gate oxide reaches 0.62 um past each active area and must be 0.86 um apart
  (failure note "Thick oxide between the top chopper's switches"). Their odd strips are on
  the top nodes: the straight switch's on its own source's drain bus, the crossing switch's
  on a track fed from the other half's source. Their even strips meet on the casn or casp
  bus, which drops to the PMOS cascode's source where ota_core's drain bus dropped. The two
  cross tracks run under the drain bus, and the PMOS lines' two tracks over the vbp bus.

No NMOS active lies more than 17.1 um from a ptap ring (LU.b allows 20 um).

Phase lines
-----------

The four phase lines run up the core on Metal3 in the gaps between the pair's units, where
the strips on both sides of a gap are on tail. None of them runs along a gate finger of the
pair or along inp, inn, ga, gb, outp or outn. Lines whose edges go the same way at a chop
edge are mirror images of each other, so that what the pair of them couples into the two
halves is alike.

============ ============ ===================== ============================================
Line         x (um)       Ends                  Crosses
============ ============ ===================== ============================================
straight_n   -5.82        CH1's gate track      ga and gb buses, folda and foldb buses
cross_p      +5.82        track over vbp        ga and gb buses, folda and foldb buses,
                                                inp and inn, topa and topb cross tracks
cross_n      -17.46       CH1's gate track      folda and foldb buses
straight_p   +17.46       track over vbp        folda and foldb buses, topa and topb cross
                                                tracks
============ ============ ===================== ============================================

The NMOS lines also run out under the bias buses to CH2's gates, and the PMOS lines run out
over the vbp bus to CH3's gates, each branch mirrored. foldb's bus in the pair's channel runs
on past the outer PMOS line, so that this line crosses both folding buses as its mirror image
does. No line crosses srcn, srcp, casn or casp.

The extracted netlist gives each line's coupling to the split pairs, in fF:

============ ===== ===== ===== ===== ===== ===== ===== =====
Line         ga    gb    inp   inn   folda foldb topa  topb
============ ===== ===== ===== ===== ===== ===== ===== =====
straight_n   1.40  1.39  0.75  0.75  0.76  0.55
cross_n      1.44  1.33  0.81  0.77  0.71  0.55
straight_p   0.40  0.55  0.04  0.11  0.14  0.32  0.78  0.79
cross_p      0.35  0.63  0.18  0.20  0.14  0.38  0.78  0.77
============ ===== ===== ===== ===== ===== ===== ===== =====

Over a mirrored pair of lines, ga and gb differ by 0.27 fF (straight_n with cross_p) and
0.04 fF (cross_n with straight_p), about 1 fC for a 3.3 V edge against the 0.3 pC that each
edge couples through CH1's own gates. No line couples to outp or outn in the extracted
netlist.

Each line's own wiring capacitance, from the same netlist, is 34.3 fF (straight_n), 34.9 fF
(cross_n), 33.6 fF (straight_p) and 34.9 fF (cross_p). Of this, 8.5 fF lies between the two
NMOS lines and 7.4 fF between the two PMOS lines, which see opposite edges. The switches'
gates are not included, since they are devices of the netlist.

Ports
-----

Every port is a Metal4 pin that runs from its net's via stack straight out to the cell's edge
and is labelled at its centre. Positions are the centres of the pin rectangles, in the cell's
coordinates (x = 0 on the centre line, y = 0 at the bottom of the NMOS ring's active area).
The outline runs from x = -59.02 to +59.02 um and from y = -0.03 to 128.59 um.

============ ======= ======= ========= ========= =========== ======================================
Port         Edge    Layer   x (um)    y (um)    Width (um)  From
============ ======= ======= ========= ========= =========== ======================================
inp          top     Metal4  -9.00     110.87    0.8         inp track of CH1
inn          top     Metal4  9.00      111.37    0.8         inn track of CH1
outn         left    Metal4  -49.61    33.95     0.8         output bus of XM8 and XM10
vbpc         left    Metal4  -57.20    75.30     0.8         left end of the vbpc gate bus
avdd         left    Metal4  -54.32    110.65    3.0         three via stacks on the top ring
vbp          left    Metal4  -43.21    124.25    0.8         left end of the vbp gate bus
outp         right   Metal4  49.61     33.95     0.8         output bus of XM9 and XM11
avss         right   Metal4  57.95     12.00     3.0         three via stacks on the NMOS ring
vbn          bottom  Metal4  -8.00     3.68      0.8         vbn gate bus
cmc          bottom  Metal4  0.00      4.18      0.8         cmc gate bus
vbnc         bottom  Metal4  8.00      3.18      0.8         vbnc gate bus
straight_n   bottom  Metal4  28.00     1.18      0.8         straight_n track under the bias buses
cross_n      bottom  Metal4  32.00     1.68      0.8         cross_n track
straight_p   bottom  Metal4  36.00     2.18      0.8         straight_p track
cross_p      bottom  Metal4  40.00     2.68      0.8         cross_p track
============ ======= ======= ========= ========= =========== ======================================

The phase pins sit right of the bias pins, towards the clock cell, which the top places below
and to the right of the core.

Checks
------

``signoff run signoff/ota_core_chop.toml -j 2`` on commit 69ff1e6 with uncommitted changes
passed DRC with zero errors, LVS with a match and extraction, and met the cell's own row, the
differential phase margin in the crossed state from the chop_ac deck with the extracted core
(77.43 deg worst, ff_hot with vicm 1.2 V, against 73.2 deg). The other leaves run as their
schematics there. Density and antenna rules were not run. ``$PYTHON_EXE
benches/layout_rules.py ota_core_chop`` found no LU.b violation (farthest N+ 17.075 um from
a tie) and no wide-metal spacing violation.

In the clean-clone ``.ci/run`` of e30876d, with the variant's wire loads taken from its top's
extraction, the same configuration ended SIGNOFF PASS with 77.36 deg worst (ff_hot, vicm
1.2 V), summing nodes of 1.047 to 1.125 pF and noise gains of 4.05 to 4.13.

The planted fault ``tests/faults/ch1_gate_on_wrong_phase.patch`` wires S1's gate to the
cross_n track. In the same run LVS failed on it, finding port straight_n on one NMOS gate
fewer and port cross_n on one more than the schematic gives them. The run ended ``SIGNOFF
PASS ota_core_chop``.

Phase margin
------------

The crossed state, from the chop_ac deck with the rest of the variant on its schematics. The
schematic column is ``signoff sim signoff/ota_core_chop.toml ac --schematic -j 2`` on the
same commit.

========= ====== ============== ==============
Corner    vicm   Schematic      Extracted
========= ====== ============== ==============
tt        0.6 V  78.19 deg      79.04 deg
tt        1.2 V  78.02 deg      78.91 deg
ss_cold   0.6 V  79.08 deg      79.80 deg
ss_cold   1.2 V  78.33 deg      79.19 deg
ff_hot    0.6 V  76.46 deg      77.53 deg
ff_hot    1.2 V  76.33 deg      77.43 deg
========= ====== ============== ==============

The drawn core's margin is about 1 deg higher than the schematic's at every point.

Summing nodes
-------------

The deck ``benches/chop_summing_node.sp`` biases the core in the variant in the crossed
state, holds both outputs at AC ground with 1 F, drives the inputs differentially through the
bench's 100 Ohm source resistors and reads each input's capacitance as the imaginary part of
its admittance at 1 MHz over omega. The noise gain is (2 pF + 1 pF + C)/1 pF with the larger
of the two. The extracted figures are from the sign-off run above, the schematic ones from
``signoff sim signoff/ota_core_chop.toml summing --schematic -j 2``. inp and inn agree within
4 fF, so one column each is given.

========= ====== ================== ================== ===================== =====================
Corner    vicm   C schematic (pF)   C extracted (pF)   Noise gain schematic  Noise gain extracted
========= ====== ================== ================== ===================== =====================
tt        0.6 V  1.300              1.103              4.30                  4.10
tt        1.2 V  1.290              1.094              4.29                  4.09
ss_cold   0.6 V  1.270              1.081              4.27                  4.08
ss_cold   1.2 V  1.259              1.071              4.26                  4.07
ff_hot    0.6 V  1.352              1.142              4.35                  4.14
ff_hot    1.2 V  1.340              1.132              4.34                  4.13
========= ====== ================== ================== ===================== =====================

The extracted summing node is 0.19 to 0.21 pF below the schematic's, and the noise gain stays
under 4.5 at every point. The drawn wiring adds to the node (ga 69 fF, gb 67 fF, inp and inn
15 fF each in the extracted netlist), and the kit's device model removes more. The schematic
instantiates the devices with ``pre_layout=1``, which gives each one larger overlap
capacitances as an allowance for wiring, and the extracted netlist gives ``pre_layout=0`` and
the wiring itself. A scratch run of the same deck at tt on the extracted netlist with every
device set back to ``pre_layout=1`` read 1.420 and 1.423 pF (vicm 0.6 V), so the wiring alone
adds about 0.12 pF to each summing node. The junction areas of CH1 equal the schematic's, with
source and drain exchanged: the inputs are on the three outer strips of each switch, so the
inputs carry 21.2 um2 and ga and gb 15.2 um2, and at low frequency the two count alike.

The streamed record gives 4.14 for the schematic's noise gain, measured on the samples of a
running stage. This deck gives 4.30 on the schematic at tt. Both include CH1, and only the
difference between the two netlists is used here.

Folding nodes
-------------

The extracted netlist holds 59.0 fF of wiring on folda and 57.2 fF on foldb, against 57.0 and
54.7 fF on ota_core's foldn and foldp. Most of it is the pair's own drain strips beside its
tail strips and gates (23 fF to tail and 10 fF to ga on folda), as in ota_core. The cross
wires add about 2 fF. The junction areas and perimeters of every device on folda, foldb,
srcn, srcp, topa, topb, casn and casp equal the schematic's (folda and foldb 111.0 um2 and
594.6 um each).

The node's total, extracted against schematic, was read in a scratch run outside the
configuration (``signoff sim`` of a copy of the deck above, at the three corners, with and
without ``--schematic``), with a 1 A AC current into folda in place of the input drive. At
1 MHz the node's admittance is dominated by the input of the NMOS cascode, whose gate line
has a finite impedance, so only the difference between the two netlists is read. The
imaginary part of the admittance over omega was 6.7 fF (tt), 10.1 fF (ss_cold) and 5.3 fF
(ff_hot) lower on the extracted core than on the schematic, for the same reason as at the
summing nodes. The folding nodes are thus within the 60 fF budget over the schematic,
and the phase margin above shows no loss.
