Own layout-rule measurement
===========================

Two of the kit's rules are measured again on every drawn cell by a script of the project,
``benches/layout_rules.py``, on the klayout module. It runs as the command bench ``rules``
of the sign-off configuration on the six leaves and on the whole top, reading
``build/gds/CELL.gds``, and the own rows hold each cell to zero violations of each rule.

Layers
------

The GDS numbers come from the layer properties of the kit's KLayout technology sg13g2 ("IHP
SiGe 130nm technology"). N+ and p+ active follow the common derivations of the kit's DRC
deck, so the script and the deck agree on what a device and a tie are.

================== ===================== ========================================
Layer              GDS                   Use
================== ===================== ========================================
Activ              1/0                   active area
nSD:block          7/21                  removes the N+ implant from active
pSD                14/0                  p+ implant
NWell              31/0                  n well
PWell:block        46/21                 removes the substrate
Metal1 to Metal5   8, 10, 30, 50, 67 /0  wiring
TopMetal2          134/0                 wiring
================== ===================== ========================================

- The substrate is the cell's extent without NWell and PWell:block.
- N+ active is Activ without pSD or nSD:block, and only its part in the substrate counts.
- A substrate tie is Activ with pSD in the substrate, as the kit's ptap1 draws it.

LU.b
----

Every part of an N+ area in the substrate must lie within 20 um of a substrate tie. The
ties are grown by a disk of 20 um (a 256-sided polygon inscribed in the circle, so a
distance can read up to 2 nm long), and every piece of N+ left outside counts as one
violation. The farthest distance is found by bisection on the disk's radius, to 1 nm, and is
printed as ``CELL_lub_farthest_um``. A cell with N+ and no tie prints no farthest distance
and counts every N+ piece as a violation.

Wide-metal spacing
------------------

A line is wide where it survives shrinking by half the width limit and growing back, so the
limit itself is not wide. A gap below the space is a violation where the facing edges
project onto each other over more than the run.

=========== ============ ============ ============ =======
Rule        Layers       Width above  Run above    Space
=========== ============ ============ ============ =======
M1.e        Metal1       0.3 um       1 um         0.22 um
Mn.e        Metal2 to 5  0.39 um      1 um         0.24 um
M1.f, Mn.f  Metal1 to 5  10 um        10 um        0.6 um
TM2.bR      TopMetal2    5 um         50 um        5 um
=========== ============ ============ ============ =======

The check runs without shielding. With shielding on, as in the kit's deck, a wide line's
own edge lies on its wide part's edge and hides the gap between two wide lines. A test
layout with two Metal1 lines 0.5 um wide and 5 um long, 0.21 um apart, and a 0.5 um line
beside a 0.2 um line at the same gap, gave one M1.e marker from the kit's deck
(``run_drc.py --table=metal1 --no_feol``, deep mode), on the second pair only. The script
reports both.

Tests
-----

``tests/test_layout_rules.py`` (run by ``make unit``) draws its own layouts: cases just
inside and just outside every limit, the farthest of two N+ areas and the nearest of two
ties in both orders, wells that turn N+ into a tap and a tie into a device, and a missing,
garbled, wrongly named or empty GDS, each of which must exit non-zero and print no figure.
