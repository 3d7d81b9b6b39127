Regulation loop compensation
============================

The first loop had its Miller capacitor (1 pF with 29 kOhm) inside ref_amp, from the
amplifier's output to db. Broken at pg by the Tian probe in the refloop testbench, the loop
showed a phase that rose with frequency, which is the mark of a right-half-plane pole. The
capacitor closed a local positive loop around the amplifier (db is its non-inverting input),
and that loop stayed closed when pg was broken, so the margin read from the probe meant
nothing.

With the capacitor and its resistor moved into bias_ref, between pg and db on the PMOS side
of the break, the probe saw a clean loop but only 15 degrees of margin at 1.1 MHz. The
resistor was smaller than the inverse of the effective transconductance from pg to db, which
is about a third of the PMOS gm because M1 and M2 cancel most of the change, so the zero was
still in the right half plane.

We raised the resistor to 208 kOhm (0.5 x 400 um rppd), cut the amplifier's tail to 1 uA and
lengthened its pair to 1/8 um. The refloop testbench now gives 70 degrees at 380 kHz at tt
and 64 to 75 degrees at the four other corners.
