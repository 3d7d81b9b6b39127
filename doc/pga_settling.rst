Settling of the gain-of-two stage
=================================

The pga testbench runs the macro as a switched-capacitor gain-of-two stage (2 pF sampling,
1 pF feedback, 2 pF load on each output) and reads its error 500 ns after each step. With the
first cmfb_amp the error kept falling for microseconds after the step, from 0.25 % at 300 ns
to 0.157 % at 1.4 us at tt. This note gives what sets that tail and the figures after the
sense strings were shortened (see the note "Slow doublet in the CMFB sense strings").

How it was run
--------------

The figures come from a scratch copy of the project, outside the repository, with one extra
deck: benches/pga.sp with ``t_hold`` raised from 1.5 us to 12 us, so the first step is held
for 12 us, and a loop that prints the error of the first step at fixed delays after it, with
the same definition as ``error_pct``. It was run with::

    signoff sim signoff/purediff_ota.toml pga_tail --corner tt -j 3

at tt (3.3 V, 27 C, vicm 0.9 V) on the schematic, with the cells of commit 0290319 (first
cut) and of commit 88e1bac (shortened strings). The diagnosis runs below changed only
cells/cmfb_amp.spice in that copy and are not part of the design.

Results
-------

Error of the first step in %, at tt:

============================================= ====== ====== ====== ====== ====== ====== ======
Cells                                         100 ns 200 ns 300 ns 500 ns 1 us   2 us   5 us
============================================= ====== ====== ====== ====== ====== ====== ======
First cut, 4.6 MOhm strings, 1 pF bypass      0.546  0.295  0.248  0.204  0.167  0.153  0.152
Same, strings as ideal resistors (diagnosis)  0.262  0.151  0.151  0.151  0.151  0.151  0.151
Shortened strings, 2.07 MOhm, 3.6 pF bypass   3.92   0.360  0.275  0.256  0.254  0.254  0.254
============================================= ====== ====== ====== ====== ====== ====== ======

The error stays at its 5 us value to 11 us in all three runs.

- The tail of the first cut is the sense strings' own capacitance. For the differential
  signal the sense node is a virtual ground, so each string is an RC line from its output
  to ground, and the current that it draws decays over the line's time constant, which is
  several microseconds. The OTA must supply that current from an input error. With the same
  strings as ideal resistors the stage reaches its floor by 200 ns.
- With the shortened strings the line is about five times faster, and the error is within
  0.002 % of its floor at 500 ns. The stage is slower in the first 200 ns, because the
  3.6 pF bypass loads each output and halves the UGF.
- The floor is the static error of the stage. It follows the open-loop gain A as
  0.047 % + 3.78/A, which fits four runs with the strings as ideal resistors under the
  3.6 pF bypass (gain 71.3, 75.6, 78.9 and 82.7 dB at vicm 0.6 V, floor 0.150, 0.110, 0.089
  and 0.075 %) within 0.001 %. The factor 3.78 is the inverse feedback factor, and means about
  0.8 pF at each gate node besides the 3 pF of capacitors.
- With the shortened strings the gain is 65.3 dB at tt (sense resistance in parallel with
  the core's output resistance), which gives 0.252 % by that fit against the 0.254 % seen.
- The constant 0.047 % does not depend on the gain or on the step. Steps of 0.5, 0.25 and
  0.1 V differential gave 0.254, 0.250 and 0.249 % at 1 us. Its source was not traced.

The row function reads the error at 500 ns, so after the change it measures the static error
rather than a point on the tail.
