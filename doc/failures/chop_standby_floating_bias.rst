Standby current of the chopped variant at ff_hot
================================================

The chop_standby testbench holds en low from power-up, toggles chop at 1 MS/s from 30.5 us
and averages the supply current over ten periods (31.5 to 51.5 us). Its row holds that
current to at most 15 nA, the base macro's standby figure (2.4 to 13.2 nA over the five
corners in the clean-clone run of e958291) with a little room. Run with ``signoff sim
signoff/purediff_ota_chop.toml chop_standby`` at the five corners on commit 69ff1e6 with
uncommitted changes, with the clock already gated by en, it gave:

========== ================== ==================== ====================
Corner     Chop held, 20-30 us  Chop toggling (nA)   Clock's share (nA)
========== ================== ==================== ====================
tt         7.01               5.23                 0.003
ss_cold    2.68               2.07                 -0.021
ss_hot     10.39              7.74                 0.039
ff_cold    4.13               3.31                 -0.047
ff_hot     32.38              27.37                0.150
========== ================== ==================== ====================

The clock's share is the difference from a second run of the same deck with chop held low
throughout, over the same window. The row is missed at ff_hot, and the clock is not the
cause.

Cause
-----

In scratch copies of the schematic macros with a 0 V source in each block's avdd, at ff_hot:

- ota_core_chop drew 19.4 to 25.9 nA of the variant's current. Its tail source XM1 alone
  carried 16.5 nA at 119 us, because vbp sat at 3.37 V, 0.23 V below avdd. The pair carried
  4.9 nA a side into the folding nodes, which rose to 1.24 V.
- In the base macro, the same probe gave vbp 3.47 V, 2.6 nA in the tail and 12.8 nA in all
  over 20 to 30 us.

With en low bias_gen carries no current, and vbp is set only by the leakage of its cascoded
diode (XM9, XM10) against that of XM8. bias_ref pulls its own gates to the rails but not
bias_gen's lines, and the gate capacitance of the core's PMOS sources holds vbp for
milliseconds. The standby current is therefore a reading of the
power-up transient and not a settled figure. Over 2 ms at ff_hot with chop held, the base
macro's vbp fell to 3.12 V by 1.29 ms and its supply current rose from 12.8 to 62 nA, while
the variant's fell to 14.7 nA with vbp at 3.18 V. At tt the variant's current fell from
10.7 nA (10 to 20 us) to 3.5 nA (110 to 120 us).

Fix
---

Not made here, since it lies in the shared bias path. With en low, vbp and vbpc should be
pulled to avdd and vbn and vbnc to avss (or the core's sources switched off), so that both
macros' standby current is set by off devices with their gates at a rail and no longer
depends on the time at which it is read. Until then the variant's standby row stays binding
at 15 nA and fails at ff_hot.
