Layout of the macro
===================

The top cell, purediff_ota, is drawn by ``layout/purediff_ota.py``. It copies the six leaves'
GDS into one layout, places them, and draws every wire between them on tracks that the script
sets out by hand. ``make layout`` builds ``build/gds/purediff_ota.gds`` after the leaves,
then Magic writes the abstract ``build/lef/purediff_ota.lef`` from it. Neither is committed.
The macro is 318.2 x 319.2 um (101,560 um2), with its origin at the lower left corner.

.. image:: purediff_ota_layout.png
   :width: 480

Floorplan
---------

The reference is in the lower left corner, the corner farthest from the outputs, and the
outputs leave at the upper right.

- trim_ladder runs along the bottom, its five gate pins straight down to the bottom edge.
- bias_ref and ref_amp stand side by side above it, 10 um apart, so that da, db, pg and ng
  are four straight Metal4 lines between facing pins. One ptap ring on avss encloses the two,
  3 to 4 um outside them, and separates the reference from the rest of the macro.
- bias_gen stands above the reference and ota_core above bias_gen, both flush with the right
  end of the reference row. Their bias lines cross a 14 um channel between them.
- cmfb_amp stands to the right of the core, with its top level with the core's, so that its
  output pins and the macro's output pins are one straight run at the top.

A channel on the left and one in the middle carry the supply trunks, and the middle channel
also carries cmc, vbcm, vocm and outp between the two columns. The free area to the left of
the core and bias_gen holds the runs of vbp, vbpc and outn. The area under cmfb_amp, beside
the reference, is empty (about 128 x 67 um).

Wiring
------

Every wire between leaves runs vertically on Metal4 and horizontally on Metal3, with a via at
each turn. The leaves use Metal4 only for their edge pins, so a Metal4 run may cross a leaf,
and no Metal3 of the top enters a leaf: a side pin is carried 2 um out of its leaf on Metal4
before the via to Metal3 ("Supply strap shorted into bias_gen"). Signal wires are 0.6 um
wide, supply straps 3 um.

- avss enters along the bottom edge and avdd along the top edge, each as a TopMetal2 strap
  across the full width. Two avss trunks and two avdd trunks, 4.5 um wide on TopMetal2, run
  down the left and the middle channel. The avss trunks start at the bottom strap and the avdd
  trunks at the top strap, so the two networks interleave without crossing.
- Each leaf's supply pin reaches its trunk by a 3 um Metal3 strap and a via stack from Metal3
  to TopMetal2 (four by four cuts at the bottom). The substrate ring is tied to avss where
  bias_ref's avss strap crosses it.
- The outputs of the core join cmfb_amp's output pins in the channel above the core, outp from
  the middle channel and outn from the left.
- en leaves the reference's edge pin on Metal3 just inside the bottom edge, under the ladder,
  and climbs beside the reference's substrate ring to bias_gen's pin on its right side, where
  it holds the PMOS bias lines at avdd in standby.

Ports
-----

Every port is labelled over a rectangle on its net's metal that reaches the boundary, and
Magic's abstract takes each pin from its label. avdd and avss are marked as power and ground
before the abstract is written.

========= ========= ============ ============================================
Port      Layer     Edge         Place (um from the lower left corner)
========= ========= ============ ============================================
avdd      TopMetal2 top          strap across the full width, 4.5 um tall
avss      TopMetal2 bottom       strap across the full width, 4.5 um tall
inp       Metal4    top          x = 115.0, above the core
inn       Metal4    top          x = 133.0, above the core
vocm      Metal4    top          x = 194.0, middle channel
outp      Metal4    top          x = 226.7, above cmfb_amp
outn      Metal4    top          x = 300.5, above cmfb_amp
en        Metal4    bottom       x = 27.0
itest     Metal4    bottom       x = 34.0
trim4     Metal4    bottom       x = 73.5
trim3     Metal4    bottom       x = 117.7
trim2     Metal4    bottom       x = 161.8
trim1     Metal4    bottom       x = 205.9
trim0     Metal4    bottom       x = 250.1
========= ========= ============ ============================================

Signal pins are 0.6 um wide. The abstract has CLASS BLOCK, one PIN a port and, with
``lef write -hide``, one obstruction a used layer with every pin cut out of its own layer.

Checks
------

``signoff/purediff_ota_macro.toml`` lists the top alone, with its LVS netlist, its layout and
its LEF, and holds one row on the whole extracted macro, the gain-of-two stage's error at tt,
ss_cold and ff_hot with vicm of 0.6 and 1.2 V. Its LVS netlist is built by ``make layout``
from the top's schematic without its wire loads, followed by the leaves' schematics ("Wire
loads in the top's LVS netlist").

On commit 722bb24 (the layout of cf575f0), ``signoff run signoff/purediff_ota_macro.toml -j 2``
ended SIGNOFF PASS: DRC with zero errors, LVS with a match, signoff's lef check, and the
stage's error at 0.159 to 0.212 % against 1 %, worst at ff_hot with vicm 0.6 V.

signoff's lef check sees the size, the pins on their nets' metal and that all metal lies
under a pin or an obstruction. An obstruction over a pin passes it and still blocks the
chip's router, so the project's own check ``benches/lef_access.py`` reads the built abstract
in the macro's configuration (rows missing_ports, blocked_pins, inner_pins and supply_use).
It found no fault on cf575f0. Its tests (``tests/test_lef_access.py``) include a planted
abstract whose obstruction covers every pin.

The rule script ``benches/layout_rules.py`` measures LU.b and the wide-metal spacing on the
whole top as well as on each leaf, and found no violation on any of them. The kit's density
rules were not run, since the kit's deck runs them only on a finished tile and the macro is
not one. Antenna rules were not run either, since signoff does not run them.

Extraction
----------

``signoff extract`` of the top gives one flat netlist of the whole macro, with the nets of
the wiring level named as in the schematic (xmacro_iref and so on). The models configuration
keeps simulating the leaves one by one from their own extractions, and the top's own share of
each net between them is the wire load in ``cells/purediff_ota.spice``: the capacitance that
the top's extraction puts on the net less what the leaves' extractions already put on the
ports that it joins, written by ``scripts/wire_loads.py``. On 30117a4 the largest are en
(29.8 fF, along the bottom edge and up to bias_gen), outn (25.5 fF), vbcm (15.9 fF), vocm
(15.4 fF), vbp and vbpc (13.6 fF each) and iref (12.5 fF), against the 40 to 80 fF that the
floorplan's estimates had allowed. The reference's four nets between bias_ref and ref_amp
carry 0.6 fF each.

The chopped variant's top
-------------------------

purediff_ota_chop is drawn by the same script, ``layout/purediff_ota.py`` with the option
``--chopped``, which places ota_core_chop where ota_core stands and adds chop_clock. Every
other placement and wire is the base macro's, and only the sizes that follow from the taller
core and the four phase tracks differ. ``make layout`` builds
``build/gds/purediff_ota_chop.gds``, its abstract ``build/lef/purediff_ota_chop.lef`` and its
LVS netlist. The variant is 326.2 x 356.8 um (116,400 um2).

.. image:: purediff_ota_chop_layout.png
   :width: 480

- ota_core_chop is 31.6 um taller than ota_core, and the channel under it holds four more
  tracks, so the core, cmfb_amp and the top edge move up.
- chop_clock sits under cmfb_amp, on the side of the core away from inp and inn, with its own
  3 um straps to the middle avdd and avss trunks. Its drivers' currents therefore return to the
  trunks without passing through the core's or the reference's supply pins. The charge that
  each edge couples through the switches' gates still returns through the core (about 0.3 pC
  an edge through CH1's gates and the pair), which is harmless because every edge falls in the
  stage's reset.
- The four phase lines leave the clock's top edge, climb the middle channel on four tracks of
  their own, 2 um apart, west of the avdd trunk, and reach the core's bottom pins through the
  channel under it. The middle channel is 8 um wider for them.
- en joins the enable run under the ladder, and chop leaves the clock straight down to the
  bottom edge at x = 224.0 um.

The top's share of the phase lines is 22.2 fF (straight_n), 25.9 fF (cross_n), 25.8 fF
(straight_p) and 22.9 fF (cross_p), on 30117a4, in ``cells/purediff_ota_chop.spice`` with the
rest of the variant's wire loads, where the schematic had estimated 40 fF each.
``signoff/purediff_ota_chop_macro.toml`` gives the variant's top its DRC, LVS, lef check and
one row on the whole extracted variant, the chopped gain-of-two stage's error.
