Variant supply deck on a time step at en
========================================

In the clean-clone run of 97a216e, with every leaf of the variant extracted, the supply
testbench of the variant stopped at tt with

::

    doAnalyses: TRAN:  Timestep too small; time = 5.65e-05, timestep = 6.25e-20: trouble with node "en"

at the seventh edge of chop, so supply_current had no value. The other four corners ran.

Cause
-----

Not found. en is held at avdd through 10 kOhm and now also drives chop_clock's NAND and
bias_gen's pull-ups, and the drawn clock couples about 1 fF from chop to en. The base macro's
start-up deck stopped at en in the same way (note "Start-up deck on a time step at en_slow"). Three changes
each let the run finish at tt with the same current (0.5522 mA, clock share 2.33 to 2.37 uA):
en through 1 kOhm, chop edges of 3 ns instead of 2 ns, and a largest time step of 20 ns
instead of 50 ns (scratch decks through ``signoff sim`` on 97a216e with uncommitted changes).

Fix
---

The deck holds the time step to 20 ns, which leaves the stimulus as it was. It then ran at all
five corners (``signoff sim signoff/purediff_ota_chop.toml supply -j 5``): 0.416 to 0.749 mA,
0.552 mA at tt.
