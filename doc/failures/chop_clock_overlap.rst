Overlap of the chopper phase lines
==================================

In the first cut of chop_clock the gap delay was a NOR gate and two minimum inverters, about
0.4 ns at tt. In a scratch deck of the macro with chop toggling every 1 us at tt, the NMOS
lines were never both within 10% of avdd at an edge. The new line reached 90% of avdd
0.26 ns after the old one had fallen below it. The lines did overlap at 50%, but at 50% of
2.7 V a switch of CH1 with its source at vicm 1.2 V is still off, so the make-before-break
was not assured.

An AC probe on each phase line in the macro at tt then gave the real loads, wire loads
included:

- 0.34 pF on an NMOS line whose switches are on, and 0.18 pF with them off;
- 0.21 pF on a PMOS line whose switches are on, and 0.13 pF with them off.

The line drivers were sized on those loads for edges of about 0.7 ns at tt (8/3 um for the
NMOS lines, 5/2 um for the PMOS lines), and the delay inverters were given 4 um channels. On
lumped capacitors of the same sizes, in a scratch deck of the clock alone at each corner, a
3 um channel gave a gap of only 1.6 ns at ff_cold, the fastest corner, and 4 um gave 2.9 ns.

The chop_pga testbench now prints the gap of each pair, the slowest edge and the time from
chop to the last line, over every edge of its run. Run with ``signoff sim`` at each of the
five corners and both input common modes, on the working tree after commit ea2a436, it gave
a smallest gap of 2.97 ns for the NMOS lines and 3.03 ns for the PMOS lines (both ff_cold),
a slowest edge of 0.90 ns (ss_hot) and every line settled within 9.5 ns of the chop edge.
