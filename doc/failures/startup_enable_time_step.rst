Start-up deck on a time step at en_slow
=======================================

With bias_gen's standby pull-ups on en, the clean-clone run of e30876d ended ``SIGNOFF FAIL
purediff_ota``: the startup testbench stopped at ss_cold on

::

    doAnalyses: TRAN:  Timestep too small; time = 0.000693977, timestep = 2.5e-19: trouble with node "en_slow"

0.69 ms into the 1 ms supply ramp, so startup_time and startup_release had no value at
ss_cold, and the injector fault could not be judged there. The other four corners ran, as did
the run at tt before the change.

Cause
-----

Not found. en_slow follows the ramping supply through 1 kOhm and now also drives the gates of
the three pull-ups, whose drains are the PMOS bias lines that move fast as the reference
starts. The variant's supply deck met the same kind of stop at en (note "Variant supply deck on
a time step at en").

Fix
---

Each en node of the deck carries 100 fF of wire to ground, standing for the chip's route from
the always-on register, which the deck left out before. The slow ramp then ran at ss_cold with
the figures of the clean-clone run of e958291 (settled after 6.05 us, injector share 2.2e-8 %).

That was not enough for the planted injector fault: in the clean-clone run of c769d1e its run
at ss_cold stopped in the same way at 0.71 ms, so startup_release had no value there and the
fault was not counted as caught. In a scratch copy with the fault applied, three decks each
ran at ss_cold and read the same injector share of 6.98%: the largest time step at 100 ns
instead of 200 ns, 1 pF on each en instead of 100 fF, and both. The deck now keeps the 100 fF
and takes the 100 ns step, the change that leaves the bench's circuit as it is.
