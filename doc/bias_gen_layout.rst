Layout of bias_gen
==================

bias_gen is drawn by ``layout/bias_gen.py``, a KLayout script that places the kit's PCells
(library SG13_dev) and draws every wire itself. ``make build/gds/bias_gen.gds`` writes the
GDS, which is built and never committed. The cell is 110.66 x 35.26 um (3,902 um2) and sits
under ota_core, which is 118 um wide.

The device sizes sit in one table at the top of the script, copied from the schematic, and
every position is derived from them. The schematic is drawn as it stands.

Floorplan
---------

One ptap ring on avss holds the whole cell. The PMOS devices are on the left, the NMOS rows on
the right with a ptap bar between them, and the gate-line filter runs along the bottom under
both.

- The mirror row holds every copy of iref as the same 6.9/4 um one-finger unit, nine units at
  a pitch of 6.0 um, all drawn the same way round. From the left they are a dummy, XM7, XM3,
  XM7, XM1, XM7, XM11, XM7 and a dummy. XM1 and the centroid of XM7's four units sit on the
  middle column, and XM3 and XM11 stand two columns either side of it. The dummies have gate,
  source and drain on avss. Every unit takes its gate from one iref bus and its source from
  one avss bus below the row, so all of them have the same wiring.
- The NMOS cascodes stand on the drains of their mirror units. XM2, XM12 and each finger of XM8
  are the same 8/1 um unit, so nref, nbcm and each copy of nbp are straight Metal1 strips, and
  a Metal2 bus joins the four nbp strips. The diode XM6 stands on the drain of the left dummy,
  which takes its source to avss. XM3's drain (vbpc) runs straight up through the gap left
  above it.
- The ntap ring on avdd holds XM13, XM4 and XM5 and the source line XM9 (four 8/2 um
  fingers). XM4 and XM5 are the same 2/2 um unit side by side, so vbnc is a copy of the vbpc
  current. Sources run straight down to the ring's bottom bar.
- The standby pull-ups, one 0.5/1 um unit each, stand in a row above XM9, in the same ring
  and under the same thick-oxide shape, with a gap left for XM9's gate line. From the left
  they are XM16 (vbcm), XM14 (vbp) and XM15 (vbpc). Their sources run up in Metal1 under the
  buses to the ring's top bar and their drains to their own buses. Their gates go down to a
  Metal2 en line at y = 20 um, which crosses the cell to the en pin on the right.
- The source cascode XM10 (eight 10/1 um fingers) has its own ntap ring on pbp, its body.
  The two wells are 2.6 um apart.
- XR1 is one straight rppd, 0.5 x 100 um, with iref at its right head and vbn at its left
  head. We kept it straight because the kit's LVS deck reports a bent rppd at least w longer
  for each bend, which the extracted netlist would then simulate.
- The bias lines run as Metal2 buses along the top, from the bottom up vbcm, vbp, vbpc and
  vbnc. Metal3 lines join vbnc to the cascode gates, XM10's drains to vbp, XM2's drain to the
  iref bus, and the filter's vbn head to its pin.

Each group of hv devices lies under one thick-oxide shape drawn by the script, which covers
the gaps between the PCells' own markers. No NMOS active lies more than 16.6 um from
a substrate tie (LU.b allows 20 um).

Ports
-----

Every port is a Metal4 stub (GDS 50/0) from a via stack on its own net to the cell's outline,
with the pin shape (50/2) over the same rectangle and the label (50/25) at its centre. Metal4
carries nothing else. Positions are in the cell's own coordinates, whose outline runs from
(-0.03, -0.03) to (110.63, 35.23), the taps' implant lying 0.03 um outside the ring.

========= ======== ======== ================= ============ ==================================
Port      Side     Layer    Centre x, y (um)  Width (um)   Reached from
========= ======== ======== ================= ============ ==================================
vbn       top      Metal4   1.50, 33.67       0.8          Metal3 line from XR1's left head
vbcm      top      Metal4   12.00, 31.57      0.8          vbcm bus (Metal2)
vbp       top      Metal4   30.00, 32.07      0.8          vbp bus (Metal2)
vbpc      top      Metal4   50.00, 32.57      0.8          vbpc bus (Metal2)
vbnc      top      Metal4   70.00, 33.07      0.8          vbnc bus (Metal2)
en        right    Metal4   109.32, 20.00     0.8          en line (Metal2) from the pull-ups
iref      bottom   Metal4   100.00, 2.04      0.8          iref bus (Metal2) under the mirror
avdd      left     Metal4   1.69, 15.00       3.2          left side of the avdd ring
avss      right    Metal4   109.12, 15.00     3.2          right side of the avss ring
========= ======== ======== ================= ============ ==================================

The width is measured along the edge. The top pins are 3.1 to 7.3 um long, iref 4.1 um and
en 2.6 um. en lies 3.0 um above the avss pin.

Checks
------

The clean-clone run of ``.ci/run`` on commit e958291 ended ``SIGNOFF PASS bias_gen`` on the
same checks, and the macro's configuration in the same run simulated the cell as extracted in
every row. The figures below are from the runs made while the cell was drawn.

``signoff run signoff/bias_gen.toml -j 2`` on commit c750f55 with uncommitted changes, with
the standby pull-ups and the en pin drawn, ended SIGNOFF PASS: DRC with zero errors, LVS with
a unique match, and the cell's own row ugf from the ac deck with bias_gen extracted and the
other leaves as schematics, 38.37 MHz at worst (ss_cold, vicm 1.2 V) over tt, ss_cold and
ff_hot against the specification's 15 MHz. ``$PYTHON_EXE benches/layout_rules.py bias_gen``
found no LU.b and no wide-metal spacing violation on the same tree. Density and antenna rules
were not run, since the kit's deck runs density only on finished tiles.

Extraction
----------

The extracted netlist holds 34 transistors (a finger each, with the two dummies) and XR1,
with 172 fF of wire capacitance in total. Each bias line carries under 38 fF inside the cell
(vbp 37.8, iref 36.5, vbpc 34.7, vbnc 27.1, vbcm 19.4 and vbn 3.3 fF), and en carries 9.2 fF.
As in cmfb_amp, Magic keeps the body of XR1 as a net of its own, with 13.5 fF to avss and
1e15 Ohm to ground, so the configuration sets ``rshunt=1e12`` like the models configuration.

The noise deck found bias_gen's contributors by instance name, which the extracted netlist
does not keep. It now reaches bias_gen through its five bias lines, as the note "Noise deck on
the extracted bias_gen" describes.

The macro with bias_gen extracted
---------------------------------

We gave bias_gen its layout key in a scratch copy of ``signoff/purediff_ota.toml`` and ran
``signoff sim CONFIG BENCH --corner tt`` with it on the same commit and working tree. The
table compares the rows at tt with the same runs on the models configuration, where bias_gen
is still its schematic.

============= ==================== ================== ==================
Row           Limit                Schematic, tt      Extracted, tt
============= ==================== ================== ==================
gain          at least 60 dB       68.74 dB           68.74 dB
ugf           at least 15 MHz      43.92 MHz          43.92 MHz
pm            at least 60 deg      81.54 deg          81.54 deg
noise         at most 12 nV/rtHz   7.318 nV/rtHz      7.318 nV/rtHz
function      at most 1 %          0.174 %            0.174 %
============= ==================== ================== ==================

Each figure is the worse of vicm 0.6 and 1.2 V. The differences lie below the printed
digits (the gain-of-two error moved from 0.17399 to 0.17407 %).

With the same scratch configuration at all five corners (``--corner
tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``) every row of the ac, noise, pga, cmfb and cmstep
benches was met, noise_tt (a row of tt alone) at tt. The worst figures were a gain of
68.52 dB (ff_hot), a UGF of 35.39 MHz (ss_hot), a phase margin of 79.87 deg (ff_cold),
8.595 nV/rtHz of noise (ss_hot), 0.213 % in the gain-of-two stage (ff_hot), a cmfb_pm of
59.62 deg (ff_cold) and a cm_settle of 6.78 % (ff_cold). cmfb_pm at ff_cold is 59.60 deg with
the schematic bias_gen on the same tree, so it does not come from the layout.

These runs predate the standby pull-ups. With the pull-ups drawn, the macro's ac testbench at
tt (``signoff sim signoff/purediff_ota.toml ac --corner tt``, commit c750f55 with uncommitted
changes) printed the same gain, UGF and phase margin to every digit as a copy of the tree
without them.
