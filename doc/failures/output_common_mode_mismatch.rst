Output common mode with mismatch
================================

With the drawn ota_core and cmfb_amp in place, the psrr and offset testbenches lost mismatch
samples. In most of them the operating point was found but the output common mode sat more
than 50 mV from vocm, which those testbenches refuse (sample 2 at tt: outputs at 1.297 V
against 1.35 V). In the others ngspice's gmin and source stepping both failed, and the
transient fallback cannot settle the testbenches' 1 F offset loop, so the outputs were left
0.6 V apart.

Cause
-----

The common-mode loop crosses near 5 MHz into about 2 pF on each output, so a current error
at the outputs is corrected only to that current over 2 pi f C, about 60 uS. The largest
current error came from bias_gen. Its PMOS diode (8/2 um, 16 um2) sets the tail and both top
sources, about 200 uA a side, so a 1% error there is about 2 uA at each output. With the
offset testbench changed to print the common-mode error instead of refusing it, 30 samples
at tt gave 18.7 mV sigma and -53 mV at worst.

Fix
---

- The PMOS line of bias_gen runs at 40 uA, four times iref, with its diode at 32/2 um
  (64 um2) and the NMOS copy four copies of the iref diode. The current densities are those
  of before. The 30 samples at tt gave 13.4 mV sigma and -35.7 mV at worst, and at the five
  corners the sigma was 12.9 to 13.7 mV with -45.4 mV at worst (ff_hot). The supply current
  rises by 30 uA.
- A longer NMOS diode in bias_gen was tried first. It moved the output common mode by
  160 mV without mismatch, because the sinks then no longer mirror a device of their own
  length, so it was dropped.
- The small-signal testbenches set ``.nodeset`` on the bias lines, the outputs and the offset
  loop at their typical levels (the PMOS lines as offsets from avdd). With that, all 30 psrr
  samples and 150 offset samples (30 at each corner) found their operating point. The
  ngspice option ``noopiter`` alone did not.
- The offset testbench prints the output common-mode error, and the own row ``cm_error``
  reports its sigma over 30 samples at tt.

Runs: ``signoff sim signoff/purediff_ota.toml offset psrr -j 8`` and
``signoff sim signoff/purediff_ota.toml offset --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 8``
on a copy of the project with these changes, with ota_core and cmfb_amp extracted. The
remaining error is about two thirds of what it was. Raising the loop's crossing or the
match of the NMOS sink line further was not tried.
