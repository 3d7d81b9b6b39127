Slow doublet in the CMFB sense strings
======================================

The first cmfb_amp sensed the output common mode through two strings of nine rppd segments
(0.5 x 1000 um, 4.6 MOhm a side) bypassed by 1 pF each. The kit's rppd model gives every
segment about 95 fF to the substrate, half at each end, so each string carried about
0.85 pF against its 1 pF bypass. The path from the outputs to the sense node is then a
distributed RC line. At high frequency the sense node follows only part of the output
common mode and at DC all of it, which makes a pole-zero doublet far below the 5 MHz
crossing. cmfb_pm reads the phase at the crossing and does not see it.

The cmstep testbench drives 1 uA with a 2 ns edge into each output of the whole macro, with
2 pF cap_cmim loads and the inputs held at vicm through 100 Ohm. It prints ``settle_pct``,
the shift of the output common mode 1 us after the step against its shift 80 us after it.
The row cm_settle holds it at 10 % or less. The figures in this note up to the layout were
made with the deck's first form, which started from a DC operating point and stepped 2 us
into the transient. On the first cut at tt the common mode jumped
12.45 mV within 50 ns, rose to 16.63 mV at 1 us and came back to 11.62 mV, so
``settle_pct`` was 43.1 %.

Cause
-----

The overshoot is set by the ratio of the strings' capacitance to the bypass. A larger bypass
alone fixes it, but each bypass also loads its output differentially, because the sense node
is a virtual ground for the differential signal, so the UGF falls. Shorter strings carry
proportionally less capacitance, but the differential gain cannot pass gm x Rsense. The
first cut had 71 dB of gain against the 60 dB limit and 41 MHz of UGF against 15 MHz, so
both were traded.

Attempts
--------

Each attempt was run at tt with ``signoff sim signoff/purediff_ota.toml BENCH --corner tt -j 3``
for cmstep, ac and cmfb, on commit 0290319 with cells/cmfb_amp.spice changed as listed. Figures
are at vicm 0.6 V and the schematic, with the cell's own 10 fF wire load on the sense node.

=== ========================================== ======== ======= ===== ===== ======= ==========
No. Strings a side, bypass                     settle   gain    UGF   pm    cmfb_pm Verdict
=== ========================================== ======== ======= ===== ===== ======= ==========
0   9 x 1000 um (4.6 MOhm), 1 pF               43.1 %   71.2 dB 51.4  78.4  75.2    first cut
1   9 x 1000 um (4.6 MOhm), 4.0 pF             10.8 %   71.2 dB 26.2  84.1  72.1    missed
2   5 x 1000 um (2.6 MOhm), 3.6 pF             7.6 %    66.9 dB 28.0  83.8  72.3    met at tt
3   4 x 1000 um (2.1 MOhm), 3.0 pF             7.2 %    65.2 dB 31.2  83.0  72.7    met at tt
4   4 x 100 um x 10 legs (2.07 MOhm), 3.6 pF   6.2 %    65.3 dB 28.0  83.8  72.4    kept
=== ========================================== ======== ======= ===== ===== ======= ==========

UGF is in MHz and pm and cmfb_pm in degrees. Attempt 1 shows that the bypass alone would
need about 5 pF, which would take the UGF at ss_hot close to 20 MHz before extraction.
Attempts 2 and 3 show that the capacitance of the string, not its resistance, is what the
bypass must swamp, and that a gain of 65 dB still leaves 5 dB to the limit.

We also ran one serpentine device a side (100 um x 40 legs, 3.6 pF), which gave 6.0 %. It was
not kept, because the model puts a whole device's capacitance at its two ends, and a string of
four devices stays closer to the distributed line that the silicon is.

Fix
---

Each string is now four rppd devices of ten 100 um legs (b = 9), 2.07 MOhm a side, and each
bypass is a 49 x 49 um cap_cmim of 3.6 pF, about ten times the string's capacitance. The top
plate of each bypass faces the sense node, so the bottom plate's load falls on the driven
output. The folded legs also make the strings short enough to draw beside the bypass.

The kept design was run at all five corners on commit 88e1bac with
``signoff sim signoff/purediff_ota.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``,
on the schematic at both input common modes:

============= ======================== ================== ========
Row           Limit                    Worst              Where
============= ======================== ================== ========
cm_settle     at most 10 %             6.70 %             ff_cold
gain          at least 60 dB           65.08 dB           ss_hot
ugf           at least 15 MHz          22.43 MHz          ss_hot
pm            at least 60 deg          82.45 deg          ff_cold
cmfb_pm       at least 45 deg          69.34 deg          ff_cold
noise         at most 12 nV/rtHz       10.82 nV/rtHz      ss_hot
function      at most 1 %              0.306 %            ff_hot
function_tt   at most 0.5 %            0.256 %            tt
============= ======================== ================== ========

psrr was run at tt and ss_hot only (79.7 dB at ss_hot, sample 1) and offset at tt only
(0.81 mV, one sigma of 30 samples). The strings' share of the noise at 100 kHz is under
0.01 %. The gain-of-two stage now settles to its static error within about 500 ns, and its
error at 500 ns rose from 0.205 % to 0.256 % at tt, because the UGF is lower and the gain is
lower. The settling of that stage has its own note.

Extracted cell
--------------

Once cmfb_amp was drawn, the first form of the deck failed at ss_cold (vicm 0.6 V) and at
ss_hot (vicm 1.2 V). The extracted netlist keeps each rppd body as a floating net, which made
the DC matrix singular, and ngspice fell back to a transient operating point that had not
settled. The deck now ramps the supply from zero, as the pga testbench does, steps at 100 us
and fails if the common mode moves by more than 0.1 mV in the microsecond before the step.
The common mode needs about 70 us from power-up, because it settles through the small
doublet that remains (about 7 us). With the first cut the new form gives the same 43.1 % at
tt.

With ``signoff sim signoff/purediff_ota.toml cmstep --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``
on the extracted cmfb_amp (the other blocks schematic), cm_settle is 5.80 to 6.82 %, worst
at ff_cold, and cmfb_pm is 69.9 to 74.9 degrees with the cmfb deck. The schematic gives
5.58 to 6.58 % with the same deck.
