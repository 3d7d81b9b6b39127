Enable threshold
================

The en pin of bias_ref drives a single inverter on avdd (8/2 um PMOS over 2/2 um NMOS),
whose output is restored by a second inverter (4/0.5 um over 2/0.5 um). That inverter pair gives en_on and
a third inverter gives enb, and only these two nets reach the enable devices: the pull-up on
pg, the switch in M1's diode, the pull-down on ng and the injector's supply switch. The
threshold is therefore set by the first inverter alone, and every enable device switches
rail to rail.

Measurement
-----------

The threshold was measured with a scratch deck that is not kept in the project. It holds
bias_ref, ref_amp, trim_ladder (code 16) and bias_gen at avdd, sweeps en in DC from 3.6 V to
0 V in 10 mV steps, and reads where the first inverter's output crosses avdd/2 and where the
reference current falls through 5 uA. It was run through ``signoff sim`` on the schematic
netlists at the five corners of the specification, on commit f7470de.

========= ====== =========== ============================= ==========================
Corner    avdd   Threshold   Reference off below (en)      Reference at en = 2.0 V
========= ====== =========== ============================= ==========================
tt        3.3 V  1.64 V      1.65 V                        9.70 uA
ss_cold   2.7 V  1.33 V      1.34 V                        7.32 uA
ss_hot    2.7 V  1.36 V      1.36 V                        10.03 uA
ff_cold   3.6 V  1.76 V      1.76 V                        9.45 uA
ff_hot    3.6 V  1.81 V      1.81 V                        13.16 uA
========= ====== =========== ============================= ==========================

The threshold sits at 49 to 50 % of avdd at every corner.

The threshold testbench now repeats the measurement in the project at every corner, with
itest held at 1.0 V as the reference current and the threshold taken where that current
crosses halfway between its values with en low and high, in both sweep directions. On commit
6c1451f (``signoff sim signoff/purediff_ota.toml threshold``) it gave 1.6425, 1.3325, 1.3575,
1.7575 and 1.8125 V at the five corners in the order of the table, within 10 mV of the scratch
deck, with no difference between the two directions. Before the buffer, the same sweep
at tt gave 0.07 pA at en = 2.0 V, and the reference only ran above en = 2.62 V.

Start-up and loop rows
----------------------

The startup, refloop and trim testbenches were rerun with the buffer on commit f7470de, the
first two at the five corners and trim at its three corners with 10 mismatch samples each::

    signoff sim signoff/purediff_ota.toml startup -j 2
    signoff sim signoff/purediff_ota.toml refloop trim -j 2

================ ============================== ================
Row              Worst                          Limit
================ ============================== ================
startup_time     5.59 us (ss_hot)               at most 20 us
startup_release  2.2e-6 % (ff_hot)              at most 0.1 %
ref_loop_pm      64.2 deg (ff_hot)              at least 45 deg
trim             1.12 % (ff_cold, sample 6)     at most 3 %
================ ============================== ================

The start-up times and the loop margin agree with those before the buffer within 0.01 us
and 0.01 deg, since the enable devices see the same levels once en is at avdd. The worst
trim error moved from 1.33 % (ss_hot, sample 7) to 1.12 %, because the added devices take
mismatch draws ahead of the others and every sample changes.
