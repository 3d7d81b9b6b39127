Layout of chop_clock
====================

chop_clock is drawn by ``layout/chop_clock.py``, a KLayout script that places the kit's PCells
(library SG13_dev) and draws every wire itself. ``make build/gds/chop_clock.gds`` writes the
GDS, which is built and never committed. The cell is 83.31 x 50.54 um (4,210 um2). It sits
beside the core, below and to the right of it, on the side away from inp and inn.

The 34 devices are drawn as the schematic gives them, each as one finger, in one table at the
top of the script. Every position is derived from that table.

Floorplan
---------

Each column holds a PMOS above an NMOS with the same gate net, so every inverter and each half
of the NAND and NOR gates is one column. From the left the columns are the enable NAND, the
inverter to chop_on, the NOR that makes phase_s, its two long delay inverters, the NOR that
makes phase_x, its delay inverters, the two buffers of the PMOS lines, and the four line
drivers in the order of their pins.

- The NMOS row stands on the bottom bar of a ptap ring on avss, which surrounds the lower
  half of the cell. Sources run straight down to that bar, and every other strip and gate
  runs up into a channel of Metal2 tracks above the row, one track a net.
- The PMOS row sits in an ntap ring on avdd, which is the upper half of the cell and its
  NWell. Sources run straight up to the ring's top bar, and the other strips and gates run
  down into a second channel at the bottom of the ring.
- Metal3 lines join the two channels, each on the drain line of the NMOS that drives the net.
  The en and chop lines come up from their pins through both channels.
- Each ring has a Metal2 strap over its outer bar and up its left side to its pin, so the
  drivers' edge currents return through the clock's own rings and straps and not through the
  core's source lines or the reference's ground.

The rings are 3 um apart. No NMOS active lies more than 5.0 um from a substrate tie (LU.b
allows 20 um).

Phase lines
-----------

A driver's PMOS and NMOS stand in one column with their drain strips on one vertical line. A
single Metal3 run, 1 um wide, joins the two drains through two cuts of Via1 and Via2 at each
end and goes on straight up to the line's pin, so the four lines have the same drawn length
(41 um of Metal3 and a 3 um Metal4 stub). The extraction gives each line 4.8 to 5.6 fF inside
the cell.

The peak current of an edge is 1.61 mA on an NMOS line and 1.31 mA on a PMOS line (ff_hot,
with the core's switches and 40 fF a line), and the RMS current at 1 MS/s is under 33 uA.
The runs are sized for the peak. The average is under 1 uA a line.

Ports
-----

Every port is a Metal4 stub (GDS 50/0) from a via stack on its own net to the cell's outline,
with the pin shape (50/2) over the same rectangle and the label (50/25) at its centre. Metal4
carries nothing else. Positions are in the cell's own coordinates, whose outline runs from
(0, 0) to (83.31, 50.54). The width is measured along the edge.

============ ======== ======== ================= ============ ================================
Port         Side     Layer    Centre x, y (um)  Width (um)   Reached from
============ ======== ======== ================= ============ ================================
en           bottom   Metal4   2.20, 1.30        0.8          Metal3 line through both channels
chop         bottom   Metal4   5.00, 1.30        0.8          Metal3 line through both channels
straight_n   top      Metal4   69.22, 49.04      0.8          Metal3 run of XM23 and XM24
cross_n      top      Metal4   73.00, 49.04      0.8          Metal3 run of XM25 and XM26
straight_p   top      Metal4   76.78, 49.04      0.8          Metal3 run of XM29 and XM30
cross_p      top      Metal4   80.56, 49.04      0.8          Metal3 run of XM33 and XM34
avss         left     Metal4   1.07, 10.45       3.0          left side of the ptap ring
avdd         left     Metal4   1.17, 37.22       3.0          left side of the ntap ring
============ ======== ======== ================= ============ ================================

The bottom pins are 2.6 um long and the top pins 3.0 um.

Checks
------

``signoff/chop_clock.toml`` runs the deck ``benches/chop_clock_phases.sp`` at tt, ss_cold and
ff_hot with vicm 0.6 and 1.2 V. The deck wires the variant with every other leaf as its
schematic, holds en high and the inputs at vicm, and toggles chop four times after power-up.
Each phase line carries the core's own line capacitance as one parameter
(``c_straight_n``, ``c_cross_n``, ``c_straight_p``, ``c_cross_p``): 34.3, 34.9, 33.6 and
34.9 fF, the wiring that ``signoff extract`` of ota_core_chop gives each line on the layout of
4c22951. The figures below were made with the 40 fF estimate of the variant's schematic, before
that extraction. The row holds the
time that both NMOS lines are within 10% of avdd at an edge to at least 1 ns, as the variant's
phase_overlap_n row does.

``signoff run signoff/chop_clock.toml -j 2`` on commit 69ff1e6 with uncommitted changes ended
SIGNOFF PASS: DRC with zero errors, LVS with a match, and the row at 4.92 ns at worst (tt,
vicm 0.6 V). ``$PYTHON_EXE benches/layout_rules.py chop_clock`` found no LU.b and no
wide-metal spacing violation. Density and antenna rules were not run, since the kit's deck
runs density only on finished tiles. In the clean-clone ``.ci/run`` of e30876d, with the
extracted line capacitance, the row read 4.93 to 5.67 ns (4.93 ns worst at tt, vicm 0.6 V).

================ ================== ================== ====================
Corner, vicm     NMOS overlap (ns)  PMOS overlap (ns)  Last line settled (ns)
================ ================== ================== ====================
tt, 0.6 V        4.92               5.08               7.53
tt, 1.2 V        4.98               5.08               7.52
ss_cold, 0.6 V   5.54               5.76               8.63
ss_cold, 1.2 V   5.65               5.76               8.63
ff_hot, 0.6 V    5.04               5.16               7.57
ff_hot, 1.2 V    5.09               5.17               7.51
================ ================== ================== ====================

With the schematic in place of the extracted cell (``signoff sim signoff/chop_clock.toml
phases --schematic`` on the same tree) the NMOS overlap was 4.28 to 4.87 ns and the settling
6.35 to 7.17 ns. The extracted wire capacitance on the gate nodes (phase_s 28.6 fF, phase_x
19.8 fF) lengthens the gap delay by about 0.6 ns and the settling by about 1.1 ns.
The variant's fastest corner, ff_cold, is not in this configuration. A scratch copy of it
with ff_cold added gave the drawn cell an NMOS overlap of 3.43 ns there (vicm 0.6 V), against
the schematic's 2.97 ns in the variant's chop_pga deck.

Extraction
----------

The extracted netlist holds the 34 transistors and 97 wire capacitances, 148 fF in total.
