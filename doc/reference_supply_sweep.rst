Reference supply sweep
======================

Every device on pg sits under a PMOS cascode whose gate line vpc is taken from a diode
referred to avdd, so the core branches and the copies to iref and itest keep the same
drain voltage at any supply. This sweep checks that itest follows the regulated core.

The sweep holds itest at 1.0 V and the trim at code 16, loads iref with bias_gen, and steps
avdd from 2.7 to 3.6 V in 50 mV steps at the typical corner (tt, 27 C, no mismatch). It was
made outside CI with::

    tclsh scripts/reference_runs.tcl sweep 16

Results
-------

====== ============ ==========================
avdd   itest        change against 3.3 V
====== ============ ==========================
2.70 V 9.69982 uA   -0.0001 %
3.30 V 9.69983 uA   0
3.60 V 9.69983 uA   -0.0001 %
====== ============ ==========================

The span over 2.7 to 3.6 V is under 0.001 %, against the 0.5 % that the trim budget allows
for supply hold. An earlier run of the same sweep with an NMOS diode of 5.2 x 6 um in place
of bias_gen gave a span of 0.0043 %.

Trim exponent
-------------

The same script fits the exponent alpha of I ~ R^-alpha that the production trim procedure
uses::

    tclsh scripts/reference_runs.tcl alpha

It gave alpha = 1.70 over all 32 codes, and predicting each code's current from the reading
at code 16 with it is within 0.14 % at every code. The reference current at code 16 is
9.70 uA at tt.
