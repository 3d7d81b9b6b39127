Layout of ref_amp
=================

ref_amp is drawn by ``layout/ref_amp.py``, a KLayout script that places the kit's PCells
(library SG13_dev) and draws every wire itself, in the same way as bias_ref (see "Layout of
bias_ref"). ``make build/gds/ref_amp.gds`` writes the GDS, which is built and never
committed. The cell is 46.0 x 95.0 um (4,370 um2).

Its height is set by bias_ref. ref_amp sits 10 um to the right of bias_ref with both bottom
edges aligned, and its four left pins lie at the heights of bias_ref's right pins, so the top
joins them by straight Metal4 lines. pg is the most sensitive of the four, so the amplifier's
output sits at pg's height and the gate lines da and db come down to their pins instead.

Floorplan
---------

Each row drains its source, drain and gate lines into a channel of Metal2 tracks beside it,
and Metal3 joins the channels. From the bottom up:

- The tail bias sits in the lower part of a ptap ring on avss: xmna (0.52/6 um, its gate on
  ng), then the tail mirror xmnt and xmtail (8/4 um each) side by side, with their channel
  under them.
- The pair is a common-centroid row of four 0.5/8 um units at the top of the same ring,
  A B B A, with A on xmi1 (db, mirror) and B on xmi2 (da, pg). Sources face the centre on both
  halves. The strips and gates drain into the channel above the row, whose top track is pg at
  77.5 um. A ptap bar under the row keeps its middle within the LU.b reach.
- The load mirror (xml1, xml2) and the tail bias mirror (xmpd, xmpt), all 4 um long, sit in
  an ntap ring on avdd directly above the pair, with their channel under them. pg and mirror
  cross from the pair's channel to the load's on two Metal3 lines about 7 um long.

The schematic gives xmi1 and xmi2 ng = 2 (two fingers of 0.5 um), so that it simulates the
drawn units. Magic extracts the four units as separate devices, and LVS merges each pair of
them into its schematic device. The device count is unchanged, so the mismatch draws of the
devices after ref_amp in the macro's netlist do not move.

No NMOS active lies more than 14.0 um from a substrate tie (LU.b allows 20 um). The space
between the tail bias and the pair holds only the long Metal3 lines of tail, bias and
tailbias and the two gate lines.

Ports
-----

Every port is a Metal4 stub (GDS 50/0, pin shape on 50/2, label on 50/25 at its centre) from
a via stack on the net's own wiring to the edge. Centres are in the cell's coordinates, the
origin at the lower left corner, and widths are across the stub.

====== ====== ======= ================ ====== ==========================================
Port   Side   Layer   Centre (um)      Width  Reached from
====== ====== ======= ================ ====== ==========================================
ng     left   Metal4  (1.00, 5.20)     0.8    Metal3 line up from the tail bias channel
da     left   Metal4  (1.00, 46.10)    0.8    Metal3 line down from the pair's channel
db     left   Metal4  (1.50, 49.70)    0.8    Metal3 line down from the pair's channel
pg     left   Metal4  (2.00, 77.50)    0.8    left end of the pg track
avss   bottom Metal4  (23.00, 1.25)    3.0    bottom side of the ptap ring
avdd   top    Metal4  (23.00, 93.75)   3.0    top side of the ntap ring
====== ====== ======= ================ ====== ==========================================

Checks
------

The clean-clone run of ``.ci/run`` on commit e958291 ended ``SIGNOFF PASS ref_amp`` on the
same checks, and the macro's configuration in the same run simulated the cell as extracted in
every row. The figures below are from the runs made while the cell was drawn.

On commit c63a9e5 with uncommitted changes, ``signoff run signoff/ref_amp.toml -j 2`` passed
DRC with zero errors, LVS with a match and the cell's own row ref_loop_pm, the phase margin of
the regulation loop with the extracted ref_amp and the schematic bias_ref:

======== ========== =========
Corner   Margin     UGF
======== ========== =========
tt       68.5 deg   381 kHz
ss_cold  74.4 deg   328 kHz
ff_hot   62.9 deg   446 kHz
======== ========== =========

The limit is 45 degrees. On the schematics the same corners give 69.6, 75.4 and 64.2 degrees.
``$PYTHON_EXE benches/layout_rules.py ref_amp`` found no LU.b and no wide-metal spacing
violation. Density and antenna rules were not run.

Extraction
----------

The extracted netlist holds 11 devices and 32 wire capacitances, 100 fF in total. pg carries
11 fF, of which 5.4 fF couple it to mirror along their parallel Metal3 lines. The largest
coupling is 11 fF between bias and tailbias, whose Metal3 lines run side by side for about
80 um. Both are static bias nodes.
