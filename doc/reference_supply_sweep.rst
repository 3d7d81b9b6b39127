Reference supply sweep
======================

Every device on pg sits under a PMOS cascode whose gate line vpc is taken from a diode
referred to avdd, so the core branches and the copies to iref and itest keep the same
drain voltage at any supply. This sweep checks that itest follows the regulated core.

The sweep holds itest at 1.0 V and the trim at code 16, and steps avdd from 2.7 to 3.6 V
in 50 mV steps at the typical corner (tt, 27 C, no mismatch). It was made outside CI with::

    tclsh scripts/reference_supply_sweep.tcl 16

Results
-------

====== ============ ==========================
avdd   itest        change against 3.3 V
====== ============ ==========================
2.70 V 9.69951 uA   -0.0034 %
3.00 V 9.69970 uA   -0.0014 %
3.30 V 9.69983 uA   0
3.60 V 9.69992 uA   +0.0009 %
====== ============ ==========================

The span over 2.7 to 3.6 V is 0.0043 %, against the 0.5 % that the trim budget allows for
supply hold. The bench load on iref in this run was an NMOS diode of 5.2 x 6 um, not bias_gen.
