Noise attempt on the OTA core
=============================

The core's noise at 100 kHz was 9.19 nV/rtHz at tt and 10.82 at ss_hot, against the
specification's 12 at every corner and its stretch row of 8 at tt. At tt the input pair gave
49% of the noise power, the NMOS sinks 38% and the top sources 13%. The supply current was
0.366 mA at tt against 1.1 mA, so most of the budget was unspent. We made one attempt at the
stretch row while the core was still a schematic.

Design
------

The attempt spends current on the pair. Both the pair's thermal noise and the noise of the
devices after it, referred to the input, fall with the pair's gm, so the pair was taken from
80 to 136 uA a side. Every other device was scaled to keep its current density, so each
overdrive, and with it the output swing, stays as it was. The sinks carry the pair's current
and the cascode branch's, which keeps the folding nodes' bias ratio.

========================== ======================= ===========================
Device                     Before (072b5b9)        Attempt (05cc333)
========================== ======================= ===========================
XM1 tail                   128/2 um, ng 16         224/2 um, ng 14
XM2, XM3 pair              300/0.8 um, ng 15       400/0.8 um, ng 16
XM4, XM6 sinks, vbn        45/4 um, ng 4           85.6/4 um, ng 4
XM5, XM7 sinks, cmc        45/4 um, ng 4           58.4/4 um, ng 4
XM8, XM9 NMOS cascodes     40/1 um, ng 4           56/1 um, ng 4
XM10, XM11 PMOS cascodes   100/1 um, ng 8          140/1 um, ng 14
XM12, XM13 top sources     40/2 um, ng 5           56/2 um, ng 7
========================== ======================= ===========================

The operating point at tt of the attempt, printed from the PSP instances in the noise deck's
netlist: the pair carries 136 uA at a gm of 1.62 mS, the sinks 123 and 81 uA at 0.36 V of
overdrive, the cascodes and top sources 68 uA.

The CMFB half of the sinks must grow with the sink current. A variant that kept it at 45 um
and put all the extra current in the vbn half left the output common mode 55 mV off vocm in
mismatch sample 3 at every corner (psrr deck, run with ``rshunt=1e12`` in a scratch copy of the
configuration), because the loop then has too little gm to correct with.

Results
-------

Each figure is the worst over vicm 0.6 and 1.2 V at its corner (psrr: over six mismatch
samples at vicm 0.9 V), on the schematic. They were made by ``signoff sim signoff/purediff_ota.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``
for the benches ac, noise, cmfb, cmstep, pga and psrr, and with ``--corner tt`` for supply,
on commit 072b5b9 (before) and on commit 05cc333 (attempt).

============== ========= ========= ========= ========= ========= =========
Figure         Version   tt        ss_cold   ss_hot    ff_cold   ff_hot
============== ========= ========= ========= ========= ========= =========
noise, nV/rtHz before    9.19      8.11      10.82     7.37      9.82
\              attempt   7.44      6.57      8.73      6.00      7.98
gain, dB       before    65.29     65.58     65.08     65.67     65.16
\              attempt   68.74     69.01     68.54     69.08     68.52
ugf, MHz       before    27.95     24.20     22.43     36.40     34.10
\              attempt   44.11     38.14     35.54     57.02     53.68
pm, deg        before    83.76     84.19     84.58     82.45     82.92
\              attempt   80.40     81.06     81.65     78.44     79.15
cmfb_pm, deg   before    72.37     73.44     74.41     69.33     70.33
\              attempt   62.93     64.29     65.56     59.15     60.46
cm_settle, %   before    6.17      5.72      5.71      6.70      6.68
\              attempt   6.14      5.69      5.67      6.66      6.65
pga error, %   before    0.257     0.236     0.267     0.258     0.306
\              attempt   0.214     0.192     0.223     0.220     0.280
psrr, dB       before    82.0      81.7      79.7      84.8      82.9
\              attempt   85.8      no value  no value  89.1      86.6
============== ========= ========= ========= ========= ========= =========

The supply current at tt rose from 0.366 to 0.521 mA. At tt the attempt's noise splits as
51.6% pair, 37.6% sinks and 10.8% top sources.

On the schematic the psrr row failed to run with the attempt. Its deck solves the whole
macro's DC operating point, with a 1 F offset loop, from zero. For the attempt ngspice's gmin
and source stepping failed in three of the 30 mismatch runs (ss_cold samples 2 and 5, ss_hot
sample 6), each time at a different node, and the transient fallback cannot settle a 1 F loop,
so the deck stopped at its operating-point check. With the old sizes the same runs stepped
through without a single failed gmin step. With ``rshunt=1e12`` added to the ngspice options,
in a scratch copy of the configuration, all 30 runs of the attempt converged and the worst
psrr was 83.3 dB (ss_hot, sample 2), with 85.9 dB at ss_cold. The psrr figures in the table
come from the project's own options, so two corners have none.

Extracted core
--------------

We first kept the old sizes (commit c4febaa) and drew the core for them. Once every row ran on
the extracted core, the old sizes lost the psrr row in turn: mismatch sample 5 at ss_cold
failed to converge in the same way, while the attempt, drawn from the same script with its own
sizes, converged in all 30 runs. The extracted netlist has one device a finger, so its
mismatch draws differ from the schematic's. The psrr deck's operating point is fragile with
either set of sizes, and the attempt costs no row on the extracted core, which is what the rows
judge. We therefore took the attempt's sizes (commit 50ba43a).

The figures below come from the extracted core, with every other block as schematic, made by
the same commands on commit fa1732d (old sizes, drawn) and on commit 50ba43a (attempt, drawn).
psrr ran at all five corners.

============== ========= ========= ========= ========= ========= =========
Figure         Version   tt        ss_cold   ss_hot    ff_cold   ff_hot
============== ========= ========= ========= ========= ========= =========
noise, nV/rtHz old       9.07      8.01      10.69     7.27      9.68
\              attempt   7.32      6.46      8.60      5.89      7.84
gain, dB       old       65.29     65.58     65.08     65.68     65.17
\              attempt   68.74     69.01     68.54     69.08     68.52
ugf, MHz       old       28.00     24.24     22.47     36.48     34.17
\              attempt   44.22     38.22     35.62     57.19     53.83
pm, deg        old       84.51     84.88     85.22     83.37     83.78
\              attempt   81.48     82.04     82.55     79.79     80.40
cmfb_pm, deg   old       72.18     73.26     74.22     69.14     70.11
\              attempt   62.71     64.07     65.32     58.97     60.22
cm_settle, %   old       6.17      5.72      5.71      6.70      6.69
\              attempt   6.14      5.69      5.67      6.66      6.65
pga error, %   old       0.224     0.210     0.235     0.222     0.254
\              attempt   0.174     0.160     0.183     0.175     0.213
psrr, dB       old       99.3      no value  96.6      100.7     100.0
\              attempt   92.4      91.7      90.4      95.0      93.7
============== ========= ========= ========= ========= ========= =========

The supply current at tt is 0.521 mA with the attempt (supply bench at tt, commit 50ba43a).

Output common mode with mismatch
--------------------------------

The offset deck stops when the output common mode is more than 50 mV from vocm. With the
attempt it stopped in mismatch sample 26 at tt, ss_hot and ff_hot (3 of 150 runs, commit
50ba43a), and with the old sizes, drawn, in sample 3 at ss_cold (1 of 150 runs, commit
fa1732d). We measured the error itself with a scratch deck that prints the output common mode
at the operating point of the open-loop testbench, 30 mismatch samples a corner, on the
extracted core. It was not committed.

========= ============================ ============================
Corner    Old sizes: sigma, worst (mV) Attempt: sigma, worst (mV)
========= ============================ ============================
tt        13.5, -37.1                  16.2, -51.6
ss_cold   15.1, +53.6                  16.2, -44.0
ss_hot    13.4, -40.9                  16.3, -56.1
ff_cold   14.3, +37.0                  15.9, -47.4
ff_hot    13.4, -44.1                  16.1, -60.3
========= ============================ ============================

The error is large with either set of sizes, because the common-mode loop has little DC gain:
1 uA into each output moves the output common mode by 8.9 mV at tt (cm_final_mv of the
cmstep bench, commit 50ba43a). The attempt makes it
about 20% worse, since the mismatch currents grow with the branch currents while the CMFB
half of the sinks grows less. Giving the CMFB half as much width as the fixed half (72 um
each) brought sigma at tt down to 14.1 mV but cut cmfb_pm to 50.1 degrees at ff_cold, so it was
not taken. Doubling W and L of every device in bias_gen lowered sigma to 11 mV but moved the
common mode by about 90 mV, so the bias lines' own mismatch is part of the error, not all of it.

Verdict
-------

The attempt reaches the stretch row, with 7.32 nV/rtHz at tt on the extracted core, and
widens the worst-corner margin from 10.69 to 8.60 nV/rtHz (ss_hot). Every row is met on the
extracted core at every corner it runs at, and we keep the attempt's sizes. The offset row,
which is only reported, lost three of its 150 runs, as described above. The costs are
0.155 mA of supply current, a lower common-mode loop margin (59 degrees at ff_cold against 69)
and about 20% more output common-mode error with mismatch. Two open points remain with either
set of sizes:

- The output common-mode error reaches the decks' 50 mV check in some mismatch samples, so the
  offset row loses runs. The common-mode loop needs more DC gain, or bias_gen better matching.
- The psrr deck's operating point is fragile. Any change of sizes or extraction can move a
  mismatch sample onto a failed gmin step. In a scratch copy with cmfb_amp drawn and extracted
  as well, neither ``rshunt=1e12`` nor a nodeset on the outputs alone cured every run, while
  the ngspice options ``noopiter rshunt=1e12`` together let all 30 psrr runs converge. The
  figures of the ac, noise, cmfb, cmstep, pga and supply benches moved by less than 0.2%.

Both points were taken up after the attempt was kept, as the note "Output common mode with
mismatch" describes. The PMOS line of bias_gen now runs at four times iref, which brought the
output common-mode error to 13.4 mV sigma at tt (cm_error row), and the small-signal
testbenches start from a nodeset of the bias lines, with which every psrr and offset sample
found its operating point in the CI run of commit 3c224fb. The supply current there is
0.550 mA at tt.
