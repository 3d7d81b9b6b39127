Layout of trim_ladder
=====================

trim_ladder is drawn by ``layout/trim_ladder.py``, a KLayout script that places the kit's
PCells (library SG13_dev) and draws every wire itself. ``make build/gds/trim_ladder.gds``
writes the GDS, which is built and never committed. The cell is 223.36 x 27.26 um
(6,089 um2), long and flat, since it sits along the bottom of the macro below the reference.

The schematic is unchanged: R0 stays one rppd of 2 x 131 um, and the 31 Ru strips of
4 x 2.8 um make the segments of 16, 8, 4, 2 and 1 strips. The trim procedure's drawn values
(r0_ohm, ru_ohm) therefore stay as they are.

Floorplan
---------

Everything sits in one ptap ring on avss. From the bottom up:

- The five switches (480/0.45 um, 48 fingers of 10 um each) stand in one row in bit order,
  trim4 on the left. Each has a poly bar with one contact a finger under its fingers, and its
  gate goes straight down to its pin.
- Over each switch run two buses of Metal2 and Metal3 joined by a full Via2 array. The upper
  bus takes the even source/drain strips and is the node above the segment (n16, n8, n4, n2,
  n1), the lower bus takes the odd strips and is the node below it. Every Metal1 strip is
  widened to 0.3 um with a column of Via1 cuts under its own bus. In the 4 um gap between two
  switches a bar joins the lower bus of the left switch to the upper bus of the right one,
  which is the node the two share. The lower bus of the bit-0 switch runs on into a bar on
  avss beside the ring.
- Above the switches lies a zone of tap plates (Metal2 and Metal3), 4.5 um high. Each node
  owns one stretch of it, from the end of the tap on its left to the end of its own tap, and
  its plate rises into its switch's upper bus wherever the stretch lies over that bus.
- The row of strips: a dummy, the 31 Ru strips and a second dummy, all the same rppd at a
  pitch of 4.9 um. Metal1 straps join the strips in series, alternating between the bottom and
  the top ends, so every node that a switch needs is a bottom strap facing the switches. The
  tap straps carry four rows of Via1 (51 to 54 cuts, 24 for the single strip on n16) into
  their plates. Apart from the two ends of the chain, every strip has the same half-strap on
  each end, so the binary ratios do not depend on the metal. Both dummies have their ends on
  avss, tied to the ring on Metal1.
- R0 lies along the top of the row, rotated so that its current runs along x. Its left end
  (n16) comes down beside the left dummy into the n16 plate, its right end carries rtop.

Every NMOS lies within 12.0 um of the ring (LU.b allows 20 um).

Switch and tap resistance
-------------------------

Extraction in sign-off is capacitance only, so the wire resistance in series with each closed
switch is not simulated. We extracted it once by hand with Magic's resistance extraction
(``extract do resistance``, ``extresist all``, ``ext2spice extresist on``) on the flattened
GDS that sign-off writes, with the kit's typical values (Metal1 0.110 Ohm/sq, Metal2 and
Metal3 0.088 Ohm/sq, 9 Ohm a Via1 or Via2 cut, from the kit's interconnect file
sg13g2_typ.itf). A DC deck at tt and 27 C with 10 uA into rtop and one gate at 2.7 V read
the voltage between the strip terminals at the two ends of the closed segment, and between
each of these terminals and the mean of the switch's finger terminals on that node.

========= ============ ============ ============ ============= =============
Switch    Upper tap    Lower tap    Wires        Device        Total
========= ============ ============ ============ ============= =============
trim4     n16 0.08     n8 0.66      0.74         3.31          4.05
trim3     n8 0.32      n4 0.63      0.95         3.29          4.24
trim2     n4 0.27      n2 0.48      0.74         3.28          4.03
trim1     n2 0.21      n1 0.50      0.71         3.28          4.00
trim0     n1 0.40      avss 0.19    0.60         3.27          3.87
========= ============ ============ ============ ============= =============

All values are in Ohm. The lower taps are larger, since their current runs through the
lower bus and the gap bar into the next switch's upper bus before it reaches the plate. The
device alone, with its source at 60 mV as on n16, gives 3.12 Ohm at ff, 3.35 at tt and 3.57 at
ss at 27 C, the trim temperature. With the wires above, the worst switch (trim3) is 4.5 Ohm
at ss and 27 C, under the 5 Ohm budget. At 85 C (4.38 Ohm for the device alone at ss), or
with the kit's high-resistance wiring (cuts up to 2.2 times the typical value), it can pass
5 Ohm.

The same extraction puts about 3.3 Ohm in series with each strip, most of it the contacts of
its two heads, which the kit's rppd model may already hold in its end resistance. It is the
same for every strip, so it scales Ru and leaves the binary ratios. rtop adds 7.7 Ohm to R0
through its single column of Via3 cuts and the stub, 0.05% of the ladder, which the reading
at code 16 takes in.

Ports
-----

Every port is a Metal4 stub (50/0) with its pin shape (50/2) over the same rectangle and the
label (50/25) at its centre, running from the net's own via stack to the outline. Coordinates
are in um from the lower-left corner of the outline.

========= ======= ============ ========= ========= ===================
Port      Side    Layer        x         y         Size (x by y)
========= ======= ============ ========= ========= ===================
trim4     bottom  Metal4       23.52     1.52      0.80 x 3.04
trim3     bottom  Metal4       67.66     1.52      0.80 x 3.04
trim2     bottom  Metal4       111.80    1.52      0.80 x 3.04
trim1     bottom  Metal4       155.94    1.52      0.80 x 3.04
trim0     bottom  Metal4       200.07    1.52      0.80 x 3.04
rtop      top     Metal4       141.13    25.16     0.80 x 4.21
avss      right   Metal4       221.84    5.48      3.03 x 4.50
========= ======= ============ ========= ========= ===================

Checks
------

The clean-clone run of ``.ci/run`` on commit e958291 ended ``SIGNOFF PASS trim_ladder`` on the
same checks, with the planted fault ``tests/faults/ladder_tap_moved.patch`` (the n4 tap drawn
two Ru strips early, so that bits 3 and 2 short six strips each) caught by LVS, and the
macro's configuration in the same run simulated the cell as extracted in every row. The figures below are from the runs made while the cell was drawn.

``signoff run signoff/trim_ladder.toml -j 2`` on commit c63a9e5 with uncommitted changes
(among them other blocks' changes to bias_ref, ref_amp and the trim bench's reading of the
reference current) ended SIGNOFF PASS: DRC with zero errors, LVS with a unique match, and the
row trim met at tt, ss_cold and ff_hot at 27 C with ten mismatch samples each. The
bench simulates the extracted ladder with bias_ref, ref_amp and bias_gen as schematics.

========= ========== ================= ==================== =========================
Corner    Codes      Worst error       Schematic ladder     itest reading at code 16
========= ========== ================= ==================== =========================
tt        17 to 19   0.964 %           0.728 %              9.52 to 9.79 uA
ss_cold   24 to 26   1.155 %           0.941 %              8.40 to 8.64 uA
ff_hot    9 to 10    0.887 %           1.12 %               10.95 to 11.25 uA
========= ========== ================= ==================== =========================

The schematic column comes from ``signoff sim signoff/trim_ladder.toml trim --schematic`` on
the same tree. The two differ by the mismatch draws, since the extracted switches are 48
devices each. ``$PYTHON_EXE benches/layout_rules.py trim_ladder`` found zero LU.b and zero
wide-metal spacing violations. Density and antenna rules were not run.

The row needs ``corners`` with a reason in the configuration. A row with samples otherwise
runs at the typical corner alone. The bench's ``cell`` names only trim_ladder, since
sign-off refuses a cell that is not in ``library.cells``; the other leaves come in through
``[spice] include``.

Extraction
----------

The extracted netlist holds 240 switch fingers, the 31 strips, R0 and the two dummies, and
346 wire capacitances, 0.73 pF in all. Each tap node carries 8 to 11 fF to avss, and n1
70 fF on the largest plate. Each trim line carries 27 to 41 fF to avss and 13 to 14 fF to
each node of its switch. Magic keeps the body of each strip as a net
of its own, tied to ground by 1e15 Ohm, which ``rshunt=1e12`` in the options covers.
