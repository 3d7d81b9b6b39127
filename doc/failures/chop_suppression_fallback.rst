Silent transient fallback in the suppression testbench
======================================================

The first run of the chopped variant at the crossings gave a static suppression of 0.09 dB for
the NMOS sinks at ss_bcs (slow transistors, low resistance, 2.7 V, 85 C), against 117 dB at
every other place. The sink group's 1 mV shift moved the straight state's offset by 696 uV and
the crossed state's by 3.5 uV.

The crossed state's operating point of that group had failed plain Newton, dynamic and true
gmin stepping and source stepping. ngspice then took its transient operating point, 10 us
from the starting guesses, and went on without an error. The offset loop's 1 F capacitor
cannot move in 10 us, so the inputs stayed near the guess and the offset read from them was
wrong. Nothing in the deck saw it: the output common mode and the input common mode were in
range.

Two changes:

- ``benches/offset_read.inc`` now checks that the offset loop is at its DC balance (the
  loop's node equal to the differential output within 1 uV) and stops the run otherwise.
  Every deck that reads an offset through it, the base macro's offset deck included, fails
  on such a fallback instead of printing a figure. The base offset deck's 30 samples at tt
  gave the same figures as before (0.4306 mV one sigma).
- ``benches/chop_offset_read.inc`` sets the loop capacitor to 1 pF for its DC solutions, so a
  fallback settles to the same DC balance (1 us time constant in a 10 us transient). With it
  the crossing gave 105.5 dB for the sinks. The settled transient is less exact than a
  Newton solution, which gave 116.8 dB for the same place when started with ``noopiter``.

Convergence options alone did not help. ``noopiter``, more gmin steps or more source steps
each moved the failure to another of the deck's eight operating points.
