Verilog-A model of the amplifier
================================

``model/purediff_ota.va`` describes the amplifier of purediff-ota (ota_core with its bias and
CMFB) as a behavioural device for ngspice, compiled with OpenVAF. It is continuous time only.
The model bench fits one parameter card a corner from the transistors, so long runs such as
full noise spectra and large-signal sweeps can use the model instead of the macro.

The module is ``purediff_ota_model`` with the macro's first seven pins in the same order.

====== ========= =============================================
Pin    Direction Function
====== ========= =============================================
avdd   supply    carries the supply current ``idd`` to avss
avss   supply    reference of the outputs, clamps and capacitors
inp    input     non-inverting input, draws no current
inn    input     inverting input, draws no current
outp   output    rises when inp rises
outn   output    falls when inp rises
vocm   input     output common-mode target, draws no current
====== ========= =============================================

Equations
---------

The input-referred noise source ``vn`` is added to the differential input, and the second pole
follows as a first-order lag::

    vd   = v(inp) - v(inn) + vn
    dvf/dt = 2*pi*fp2 * (vd - vf)

The differential output current is limited by tanh. A current ``i`` flows into outp and the
same current out of outn, with ``2*rout`` between the outputs and ``cpar`` from each output to
avss::

    i = ilim * tanh(gm * vf / (2 * ilim))

The output common mode ``vcm = (v(outp) + v(outn)) / 2`` is pulled to vocm by a current of
``gmcm * (v(vocm) - vcm)`` into each output. Each output also has a soft clamp, a current of
``gclamp * vclamp * ln(1 + exp(x / vclamp))`` where x is how far the output lies beyond
``vsat`` from either rail, so an overdriven model stays inside its supply. The supply draws
the constant current ``idd`` from avdd to avss.

With a load capacitance ``cload`` on each output, which stays outside the model, the
small-signal figures are::

    A0   = gm * rout
    fp1  = 1 / (2*pi * rout * (cpar + cload))
    GBW  = gm / (2*pi * (cpar + cload))
    SR   = 2 * ilim / (cpar + cload)      slew rate of v(outp) - v(outn)

The input noise has the power density ``vnw^2 * (1 + (fcorner / f)^fexp)``. ngspice's .noise
includes both the white and the flicker term of the OSDI device, and refers them to the input
unchanged, since the source sits ahead of both poles.

Parameters
----------

======= =========== ======== ================================================================
Name    Unit        Default  Fitted from
======= =========== ======== ================================================================
gm      S           1.6e-3   gain-bandwidth product of the ac deck times (cload + cpar)
rout    Ohm         1.7e6    DC gain over gm
cpar    F           0.3e-12  gain-bandwidth products of the ac deck at one and two loads
fp2     Hz          300e6    phase at the UGF of the ac deck
ilim    A           70e-6    slew rate of the step deck times (cload + cpar) / 2
idd     A           0.55e-3  supply current at the operating point of the ac deck
vnw     V/rtHz      6.5e-9   .noise at seven frequencies
fcorner Hz          10e3     .noise at seven frequencies
fexp    1           1.0      .noise at seven frequencies
gmcm    S           0.5e-3   not fitted
vsat    V           0.5      not fitted
gclamp  S           1e-3     not fitted
vclamp  V           0.025    not fitted
======= =========== ======== ================================================================

The common-mode transconductance gives the model a common-mode loop of about 14 MHz with
2 pF and the fitted cpar. That is not the macro's CMFB loop, so the model says nothing about
common-mode settling. The clamps are far from the outputs in every deck of the bench.

Fitting
-------

The model bench (``benches/model.tcl``) runs four decks on the transistors at the corner,
with the drawn cells extracted, then writes the card and runs the same decks on the model.
Every deck starts from an operating point check of the outputs and the input common mode.
The fitting code is ``model/fit.tcl``. Its tests (``tests/model_fit.test``) use a two-pole
response, two noise spectra and two ramps with known answers, and tables and logs that are
cut short or hold nan.

- **Open loop.** The drive of the ac bench, with vicm 0.9 V and a cap_cmim of
  36.5 x 36.5 um (2 pF) on each output. A separate copy of that capacitor, read at 1 MHz,
  gives cload at the corner. The DC gain is read at 1 Hz and the UGF where the magnitude
  crosses 0 dB. fp1 and fp2 are then chosen so that a two-pole response has that gain,
  crosses unity at that UGF and has the same phase there, so the model keeps the UGF and the
  phase margin at this load.
- **Own capacitance.** The same deck with a second such capacitor on each output. The
  gain-bandwidth product goes as 1 / (cload + cpar), and the ratio r of the two gives
  ``cpar = cload * (2 - r) / (r - 1)``. The fitted cpar, 3.3 to 4.1 pF, is mostly the 3.6 pF
  bypass capacitor of each sense string in cmfb_amp, whose far end is a virtual ground for a
  differential signal.
- **Slew rate.** The drive closes a differential unity-gain loop with bench sources, since the
  outputs sit at 1.35 V, above the input common-mode range. The target steps from -0.8 V to
  +0.8 V at 1 us and back at 3 us, so the input pair first sees the whole step. The slew rate
  is the mean slope of v(outp) - v(outn) between 20% and 80% of each edge, and ilim is fitted
  from the mean of the rising and the falling edge. The bench reports the slower of the two.
- **Noise.** .noise from 1 kHz to 1 MHz, two points a decade, input referred as in the noise
  bench. The fit is least squares in relative error, with fexp searched from 0.5 to 2 in steps
  of 0.001. A pure 1/f term (fexp fixed at 1) left errors of up to 7% across the band and
  2.7% at 100 kHz at tt. With the exponent free (1.10 at every corner) the fit is within 0.2%
  at all seven points at tt.
- **Supply.** -i(vdd) at the operating point of the ac deck, at the corner's supply, with itest
  open. At tt it is 0.550 mA, the figure of the supply bench, which reads it from a transient.

Results
-------

The figures below were made by ``signoff sim signoff/purediff_ota.toml model -j 3`` at commit
3f55edd, which ran every corner at vicm 0.9 V with 2 pF on each output. In each pair the first
figure is the transistors' and the second the model's.

======= ============= ============= ============= =============== ============= ========= ===========
Corner  Gain (dB)     UGF (MHz)     PM (deg)      Noise 100 kHz   Slew (V/us)   Idd (mA)  UGF error
                                                  (nV/rtHz)                               (%)
======= ============= ============= ============= =============== ============= ========= ===========
tt      68.79 / 68.79 43.97 / 43.97 81.59 / 81.59 7.315 / 7.302   21.70 / 21.70 0.550     0.001
ss_cold 69.03 / 69.03 38.02 / 38.02 82.14 / 82.14 6.460 / 6.450   14.88 / 14.88 0.414     0.001
ss_hot  68.62 / 68.62 35.44 / 35.44 82.66 / 82.66 8.591 / 8.576   20.34 / 20.34 0.567     0.000
ff_cold 69.11 / 69.11 56.82 / 56.82 79.92 / 79.91 5.890 / 5.880   23.86 / 23.86 0.537     0.002
ff_hot  68.68 / 68.68 53.58 / 53.58 80.54 / 80.54 7.825 / 7.812   33.20 / 33.20 0.746     0.001
======= ============= ============= ============= =============== ============= ========= ===========

Gain, UGF, phase margin and slew rate agree by construction at the load of the fit. The
bench also prints the UGF at twice the load on a line of its own (below). It agrees as closely, but
only because cpar is fitted from it, so neither comparison is an independent test of the
model. What the rows model_ugf and model_pm check is that the fit and the compiled model,
run through the same decks, reproduce the transistors at each corner.

======= =================== ==============
Corner  Transistors (MHz)   Model (MHz)
======= =================== ==============
tt      32.703              32.701
ss_cold 28.264              28.262
ss_hot  26.344              26.343
ff_cold 42.308              42.303
ff_hot  39.885              39.882
======= =================== ==============

The rising and falling edges of the transistors differ by less than 0.02% at every corner,
as expected of a differential output. Both model rows, model_ugf (at most 10%) and model_pm
(at least 60 deg), are met at every corner.

Fitted cards
------------

The bench writes one card a corner, ``purediff_ota_model.inc``, in its run folder. After::

    signoff sim signoff/purediff_ota.toml model --corner tt

the card at tt is ``build/signoff/purediff_ota.sim.model/spec/model/tt/purediff_ota_model.inc``
(other corners replace ``tt`` in both places). signoff empties that folder at its next run,
so a card that is kept must be copied. It holds one model named
``purediff_ota_fit``. A deck uses it with the compiled model from ``make model``::

    .include build/signoff/purediff_ota.sim.model/spec/model/tt/purediff_ota_model.inc
    N1 avdd avss inp inn outp outn vocm purediff_ota_fit
    .control
    pre_osdi build/model/purediff_ota.osdi
    ...

The load, 2 pF of cap_cmim on each output in every bench, is added by the deck. The card
holds the corner's supply current and noise, but the model itself does not follow the supply
or the temperature. A card is valid only at its own corner.

At tt the card was::

    .model purediff_ota_fit purediff_ota_model
    + gm=0.00159451 rout=1.72592e+06 cpar=3.70521e-12 fp2=2.96631e+08 ilim=6.19436e-05
    + idd=0.000549849 vnw=5.91743e-09 fcorner=55423.2 fexp=1.099

Planted fault
-------------

The fault ``cascode_sink_length`` draws the NMOS folding cascodes of ota_core 4 um long, the
sinks' length, instead of 1 um. It was applied to a copy of commit 3f55edd outside the
repository, the layout was rebuilt with ``make layout``, and the same command was run there.
The fitted second pole fell from about 300 MHz to about 77 MHz, and model_pm failed at both
fast corners.

======= ============= =============== ==========================
Corner  fp2 (MHz)     Model PM (deg)  Transistor PM (deg)
======= ============= =============== ==========================
tt      76.8          61.90           61.90
ss_cold 71.3          63.65           63.65
ss_hot  72.7          65.32           65.32
ff_cold 79.2          56.62           56.62
ff_hot  81.4          58.50           58.50
======= ============= =============== ==========================
