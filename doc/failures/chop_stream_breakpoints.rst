Coincident breakpoints in the streamed noise record
===================================================

The first full run of the streamed noise record stopped at 280 us in both chop modes with
"Timestep too small; timestep = 1.25e-20: trouble with node vocm#branch". The noise sources
were written on a 50 ns grid from the first sample on, so every twentieth noise point fell
on a reset edge of the same nominal time. The two breakpoints, computed by different
sources, differed by a rounding error, and the step between them was too small to take.
The control section went on with failed measures, and only signoff's check of ngspice's
errors voided the run.

The noise grid is now offset by half a step, so no noise point lands on a clock edge, and
the tone levels change 60 ns into the reset, clear of the chop edge at 100 ns. Both record
decks now stop with an error when the transient ends before the last sample.

In the same deck, ``let state[k] = chop_end > 1.65`` wrote nothing useful: ngspice took
``>`` as output redirection and created a file named ``1.65``. The deck now stores the chop
level and the script compares it with half of its highest value.
