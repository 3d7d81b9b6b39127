Layout of bias_ref
==================

bias_ref is drawn by ``layout/bias_ref.py``, a KLayout script that places the kit's PCells
(library SG13_dev) and draws every wire itself. ``make build/gds/bias_ref.gds`` writes the
GDS, which is built and never committed. The cell is 113.0 x 114.2 um (12,903 um2).

Floorplan
---------

Every row of devices drains its source, drain and gate lines into a channel of horizontal
Metal2 tracks beside it, one track a net. Metal1 runs vertically from the devices to the
tracks, and Metal3 joins the channels. A gate is strapped by a poly bar on the channel side,
which the source and drain strips cross on Metal1. Where a gate is too short for a via pad
between its strips (l = 0.5 um), the bar runs on past the active area to a contact of its own.
From the bottom up:

- The NMOS row sits in one ptap ring on avss, with its channel under it. The 1:4 pair is one
  row of seven 5.2/6 um units at the right: a dummy, M2a, M2b, M1, M2c, M2d and a dummy, so M1
  sits in the middle of the M2 units. The dummies have gate, source and drain on avss. The
  enable buffer (xmthn, xmbufn, xmeninvn), the switches xmoffn and xmdiode, the idle detector
  (xmin, xmclear), xmns and the cascode bias xmnc take the left part of the row.
- The PMOS devices sit in one ntap ring on avdd. The lowest row holds the long start-up
  devices xmip (0.3/50 um) and xmpi (1/20 um) over their own channel.
- Above them, row C holds the enable buffer's PMOS (xmthp, xmbufp, xmeninvp), the injector's
  switch xmpe, the vpc diode xmpd and the four cascodes (ct, cr, ca, cb from the left), with
  their channel above.
- The mirror row holds eleven 8 um long fingers, each a device of its own: a dummy, pa, pb,
  pr, pt, the quarter-size start-up copy ps (6.5 um wide) in the middle, then pt, pr, pb, pa
  and a dummy. Each of pa, pb, pr and pt has one 13 um finger on each side of ps, so all four
  share the row's centroid. Sources face outwards on both halves.
  The strips drain into a channel under the row, and Metal3 lines join pa, pb, pr and pt to
  the cascodes' sources in the channel of row C. xmoffp sits at the right end of the row.
- The gates of the mirror row meet on the pg track above it. That channel holds pg and avdd
  only, so pg runs beside neither en nor itest, which stay in the channels of row C and of
  the NMOS row.
- The compensation network sits just above the pg channel, outside the well. The 26 x 26 um
  cap_cmim takes pg on its top plate (TopMetal1) through a tab and a via stack 6 um from the
  track. Its bottom plate (Metal5) reaches the zero resistor through a tab. The resistor
  (rppd, 0.5 um wide) is bent into 14 legs with both ends at the bottom, and its other end
  joins db on Metal3.

The bent resistor is drawn by the PCell with l = 27.895 um and b = 13, and the schematic gives
xrz the same l, b and ps. The model's effective length, (b + 1) l plus the bends, is then
400 um as before, so R stays at about 208 kOhm. With l = 400 um in the schematic LVS refused
the device (see "Bent zero resistor against its schematic length").

No NMOS active lies more than 5.8 um from a substrate tie (LU.b allows 20 um). The ntap and
ptap rings are placed so that the NWell and the pSD of the ring form the cell's outline.

Ports
-----

Every port is a Metal4 stub (GDS 50/0, pin shape on 50/2, label on 50/25 at its centre) from
a via stack on the net's own wiring to the edge. Positions are the centres in the cell's
coordinates, the origin at the lower left corner.

====== ====== ======= ================ ====== ==========================================
Port   Side   Layer   Centre (um)      Width  Reached from
====== ====== ======= ================ ====== ==========================================
avss   left   Metal4  (1.25, 15.90)    3.0    left side of the ptap ring
avdd   left   Metal4  (1.25, 69.70)    3.0    left side of the ntap ring
ng     right  Metal4  (110.75, 5.20)   0.8    Metal3 line from the NMOS channel to row L's
da     right  Metal4  (111.25, 46.10)  0.8    Metal3 line from the NMOS channel to row C's
db     right  Metal4  (111.75, 49.70)  0.8    Metal3 line from the NMOS channel to xrz
pg     right  Metal4  (112.00, 77.50)  0.8    right end of the pg track
en     bottom Metal4  (13.00, 1.10)    0.8    Metal3 line down from the NMOS channel
itest  bottom Metal4  (20.00, 1.10)    0.8    Metal3 line down from row C's channel
rs     bottom Metal4  (70.00, 1.10)    0.8    Metal3 line down from the NMOS channel
iref   top    Metal4  (1.80, 113.09)   0.8    Metal3 line up from row C's channel
====== ====== ======= ================ ====== ==========================================

Widths are in um, across the stub. Signal stubs are 2.0 to 4.5 um long and the supply stubs
2.5 um.

The four right pins face ref_amp's left pins at the same heights, so that the top joins them
by straight Metal4 lines when ref_amp sits 10 um to the right with both bottom edges aligned.

Checks
------

The clean-clone run of ``.ci/run`` on commit e958291 ended ``SIGNOFF PASS bias_ref`` on the
same checks, and the macro's configuration in the same run simulated the cell as extracted in
every row. The figures below are from the runs made while the cell was drawn.

On commit c63a9e5 with uncommitted changes, ``signoff run signoff/bias_ref.toml -j 2`` passed
DRC with zero errors, LVS with a match and the cell's own row startup_release, the injector's
settled current as a share of the reference current, on the extracted bias_ref in the whole
macro:

======== ============ =============
Corner   inject_pct   settle_us
======== ============ =============
tt       3.7e-8 %     3.46
ss_cold  2.2e-8 %     5.91
ff_hot   2.2e-6 %     3.69
======== ============ =============

The limit is 0.1 %. ``$PYTHON_EXE benches/layout_rules.py bias_ref`` found no LU.b and no
wide-metal spacing violation. Density and antenna rules were not run, as the kit's deck runs
density only on finished tiles.

In a scratch copy of ``signoff/purediff_ota.toml`` that gives bias_ref and ref_amp their
layout keys, ``signoff sim CONFIG BENCH -j 2`` on the same commit gave, with both cells
extracted (the schematic figures from the macro's configuration with ``--schematic``):

============ ====================== ======================= ========================
Bench        Figure                 Extracted               Schematic
============ ====================== ======================= ========================
refloop      loop margin, tt        67.4 deg at 376 kHz     69.6 deg at 382 kHz
refloop      loop margin, worst     61.9 deg (ff_hot)       64.2 deg (ff_hot)
refloop      resistor branch, tt    9.6998 uA               9.6998 uA
trim         error, worst at tt     1.19 %                  0.73 %
trim         error, worst           1.39 % (ss_hot)         1.12 % (ff_cold)
startup      settling, worst        6.37 us (ss_hot)        5.61 us (ss_hot)
startup      injector share, worst  2.2e-6 % (ff_hot)       2.2e-6 % (ff_hot)
============ ====================== ======================= ========================

The trim ran its ten mismatch samples at each of tt, ss_hot and ff_cold, and the others ran
at the five corners of the macro's configuration. The trim samples differ between the two
columns because the extracted netlist draws mismatch for each finger. Neither committed
configuration gives bias_ref its layout key yet, and the macro's other rows were not run with
the extracted cell.

Extraction
----------

The extracted netlist holds one device a finger, 53 in all with the four dummies, and 151
wire capacitances, 467 fF in total. pg carries 121 fF, mostly its own track and the mirror's
gate bars. Its largest couplings are to avdd (109 fF) and to
pa, pb, pr, pt and zero (1 to 2 fF each). Its coupling to en_on is 0.04 fF, and to en and
itest none.
