Layout of ota_core
==================

ota_core is drawn by ``layout/ota_core.py``, a KLayout script that places the kit's PCells
(library SG13_dev) and draws every wire itself. ``make layout`` writes
``build/gds/ota_core.gds``, which is built and never committed. The cell is 118.0 x 97.0 um
(11,446 um2 of drawn area).

The device sizes sit in one table at the top of the script, copied from the schematic, and
every position is derived from them. The PCell's ``w`` is the total width over all fingers: a
two-finger nmosHV drawn with w = 4 um matched a schematic device of w = 4u ng = 2 in one LVS
run, and Magic extracted it as two devices of 2 um.

Floorplan
---------

The cell is mirror-symmetric about its vertical centre line, with the n side (foldn, outn,
topn) on the left and the p side on the right. From the bottom up:

- The NMOS row sits in one ptap ring on avss. On each side, from the centre outwards, are the
  CMFB sink (XM5, XM7), the fixed sink (XM4, XM6) and the cascode (XM8, XM9).
- The input pair sits in the middle, in its own NWell tied to tail by an ntap ring. It is one
  row of eight units of four fingers, A B B A A B B A, with XM2 on A and XM3 on B, and a
  two-finger dummy at each end whose gate, source and drain are all on tail.
- The PMOS cascodes (XM10, XM11) sit on either side of the pair, each in its own NWell, because
  the body of each is its source (topn, topp).
- The top row sits in one ntap ring on avdd: the tail source XM1 on the centre line and a top
  source (XM12, XM13) on either side.

Source and drain strips run on Metal1 to horizontal Metal2 buses beside each row, gates are
strapped by a poly bar on the far side of the device and taken to their own Metal2 buses, and
Metal3 lines join the rows (foldn, foldp, outn, outp, topn, topp and tail). No NMOS active lies
more than 15.1 um from the ptap ring (LU.b allows 20 um). NWells on different nets are at
least 2.6 um apart.

Ports
-----

Every port is a Metal4 pin that runs from its net's bus out to the cell's edge, where the top
connects, and is labelled over its whole length. A stack of single vias takes each bus up to
Metal4, on a spot where the cell has no Metal3 of its own. The positions are in the cell's
coordinates, with x = 0 on the centre line.

========= ======= ====================================================================
Port      Edge    Pin
========= ======= ====================================================================
inp       top     from the inp gate bus at x = -9 um
inn       top     from the inn gate bus at x = +9 um
outn      left    from the output bus of XM8, y = 29.95 um
outp      right   from the output bus of XM9, y = 29.95 um
vbp       left    from the left end of the vbp gate bus, y = 94.6 um
vbpc      left    from the left end of the vbpc gate bus, y = 71.3 um
avdd      left    3 um wide, three via stacks on the left side of the top row's ntap ring
avss      right   3 um wide, three via stacks on the right side of the ptap ring
vbn       bottom  from the vbn gate bus at x = -8 um
cmc       bottom  from the cmc gate bus at x = 0
vbnc      bottom  from the vbnc gate bus at x = +8 um
========= ======= ====================================================================

Checks
------

``signoff run signoff/ota_core.toml -j 3`` on commit 50ba43a passed DRC with zero errors,
LVS with a match and the cell's own row, the differential gain from the ac deck with the
extracted core (68.52 dB worst, ff_hot with vicm 0.6 V, over tt, ss_cold and ff_hot). Density
and antenna rules were not run, since the kit's deck runs density only on finished tiles.

The planted fault ``tests/faults/pair_crossed_gate.patch`` moves the gate strap of the inner A
unit on the right half onto the inn bus. In the same run LVS failed on it, finding 8 PMOS
devices in the layout against 7 in the schematic (parallel ones counted as one) and the port
inn on one more gate.

In ``signoff/purediff_ota.toml`` the cell has its layout key, so every row simulates it as
extracted. The figures of those rows at all five corners are in the note on the noise attempt
(section "Extracted core").

Extraction
----------

The extracted netlist holds one device a finger (102 in all, including the four dummy fingers)
and 63 wire capacitances, 571 fF in total. The folding nodes carry 41 to 44 fF against
the 15 fF that the schematic estimated, and tail about 119 fF against 10 fF. The differential
phase margin still stays above 79 degrees at every corner.

The noise deck named the core's devices to list the largest contributors and the share of the
pair, the sinks and the top sources. An extracted netlist renames every finger, and a missing
name is an ngspice error, so the deck names no device. Since bias_gen is drawn too, it gives
the noise that reaches the output through each of bias_gen's lines, with the three largest
shares, and the rest of the noise power (core, CMFB amplifier and reference together) by
difference ("Noise deck on the extracted bias_gen").
The split within the core (51.6% pair, 37.6% sinks and 10.8% top sources at tt) is known only
from the schematic, as recorded in the note on the noise attempt.
