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

bias_gen now has an en input. With en low, one small PMOS from avdd holds each of vbp, vbpc
and vbcm at avdd (XM14 to XM16, 0.5/1 um each), so every PMOS current source in both macros,
bias_gen's own diodes included, has its gate at a rail from power-up. With en high they are
off. vbn and vbnc were left floating: in a scratch run with both tied to avss the base
macro's current at ff_hot followed the same curve within 0.5 nA. That current is read before
it settles, and with the simulator's shunts. bias_gen's iref line floats with en low, and
without the shunts it floats up and lets XM3 conduct from vbpc's pull-up.

The standby testbenches were run before and after the change with ``signoff sim
signoff/purediff_ota.toml standby`` and ``signoff sim signoff/purediff_ota_chop.toml
chop_standby`` at the five corners. The runs before were on commit 69ff1e6 (standby) and
4c22951 (chop_standby), and those after on 4c22951, each with uncommitted changes. The
figures are the supply current in nA.

========== ============== ============== ============== ==============
Corner     standby before standby after  chop before    chop after
========== ============== ============== ============== ==============
tt         4.04           2.70           5.74           2.85
ss_cold    2.44           1.82           2.78           2.13
ss_hot     5.38           2.64           7.97           2.78
ff_cold    3.57           2.91           4.12           3.11
ff_hot     13.16          5.08           23.43          6.13
========== ============== ============== ============== ==============

The variant's standby row (at most 15 nA) is now met at every corner with the simulator's
shunts.

Scratch copies of both decks at ff_hot, on the netlists of the runs after, were run to 2 ms
with ngspice alone, the variant's with chop held low. The three lines stay within 0.1 mV of
avdd throughout. The base macro's current falls from 5.05 nA (20 to 30 us) to 4.05 nA at
1 ms and 3.95 nA at 2 ms, and the variant's from 6.45 nA to 5.22 nA at 1 ms, where it stays
(5.24 nA at 2 ms). Neither rises as before. The remaining fall comes from the core's top
nodes, which lie between the top sources and the PMOS cascodes, both off, and discharge
through their leakage (3.23 to 1.76 V over 2 ms). The base macro's standby testbench
therefore reads its current at 0.9 to 1 ms instead of 20 to 30 us. It then gave
2.08, 1.66, 1.88, 2.39 and 4.06 nA at tt, ss_cold, ss_hot, ff_cold and ff_hot, with under
0.005 nA between the window's halves, on c750f55 with uncommitted changes.

With en falling from the running state at tt, vbp reached 50 mV under avdd 0.41 us later and
vbpc and vbcm within 0.09 us (0.31 us for vbp at ss_cold). The supply current then fell to
2.6 nA 2 ms after the edge, where the same scratch deck without the pull-ups still read
6.1 nA. With en high the startup testbench at tt moved by under 4 ns (startup_time 3.576 to
3.572 us) and the ac testbench at tt printed the same gain, UGF and phase margin to every
digit, each against a copy of the tree without the change (``signoff sim
signoff/purediff_ota.toml startup --corner tt`` and ``ac --corner tt`` on c750f55 with
uncommitted changes).
