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
A largest time step of 100 ns instead of 200 ns was tried beside it and had not finished when
the first variant had; it was stopped.
