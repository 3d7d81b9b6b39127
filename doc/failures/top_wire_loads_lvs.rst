Wire loads in the top's LVS netlist
===================================

The top cell's first configuration named cells/purediff_ota.spice as its schematic. LVS
stopped before any matching:

::

    fail purediff_ota: the schematic holds ideal elements, which can't be drawn

We saw the same message on cmfb_amp in a scratch copy with one cparasitic line added.

Cause
-----

cells/purediff_ota.spice wires the leaves and also carries the wire loads between them as
the kit's cparasitic, an ideal capacitor. The models configuration needs those loads, because
it simulates the leaves one by one from their own extractions and the top's wiring is not in
any of them. LVS needs the same wiring without them, since no drawn device stands for a
wire's capacitance.

Fix
---

The top's LVS netlist is built by ``make layout`` as build/lvs/purediff_ota.spice: the top's
file without its cparasitic lines, followed by the six leaves' schematics, since signoff
reads an analog cell's subcircuits from its own file. The wiring is still written once, and
the wire loads that stay in cells/purediff_ota.spice are the top's own extracted
capacitances (see "Layout of the macro").
