CMFB phase margin with longer sinks
===================================

The first CMFB amplifier ran its whole 40 uA through the pair, with the cmc diode at 20 uA.
The loop crossed at 13.5 MHz with 55 degrees of margin at tt. The non-dominant pole is at
the cmc node, where the diode's gm meets the gates of the CMFB half of the sinks. Making the
sinks longer for flicker more than doubles that gate capacitance and would have taken the
margin under 45 degrees.

The error amplifier now runs its pair at 10 uA a side and feeds a fixed 20 uA from the vbcm
line straight into the cmc diode. The diode's gm rises and the pair's gm falls, so the pole
moves up and the crossing moves down. The loop now crosses at 5.2 MHz with 75 degrees at tt
and at least 74 degrees at ss_cold, ss_hot and ff_hot in the cmfb testbench, run with the
same stand-in for the reference cells.
