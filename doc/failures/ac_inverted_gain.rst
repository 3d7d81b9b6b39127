Phase margin of an inverted amplifier
=====================================

The first try of the chopped variant's planted fault crossed one pair of CH2's wires, so
that CH2 no longer crossed. In the crossed state the amplifier's gain was then inverted: the
ac deck read 68.7 dB and 43.7 MHz as before, and a phase of +78 deg at the crossing, so
``pm_deg = 180 + phase`` came out at 258 deg and row pm passed. The DC operating point solved,
because the deck's offset loop is open at every frequency but DC, and the fault was not
caught.

A gain that is inverted at DC makes the loop around the amplifier a positive feedback, so its
margin is negative. ``benches/ac_measure.inc`` now reads the phase at 10 Hz as well, and when
it lies above 90 deg it counts the phase from -180 deg at DC, which gives -102 deg for the
fault at tt. The base macro's phase at 10 Hz is -0.04 deg, and its figures did not change.
The fault ``folding_chopper_uncrossed`` is caught by pm at every corner.
