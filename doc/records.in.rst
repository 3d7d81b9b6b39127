Records made outside CI
=======================

These records are made outside CI by ``make records``, which runs every step below whatever
the others did and writes this note from what they left, failures included. They were made
on commit {{commit}}. The trim record runs the transistors through signoff. The model's
records take the card fitted by a fresh run of the model bench at tt and run it in plain
ngspice, with the compiled model loaded by ``pre_osdi`` and the kit's tt libraries included.

The noise plot is drawn by ``scripts/records.py`` with matplotlib. The EDA Python has no
matplotlib, so ``make records`` installs it from PyPI into a virtual environment under
``build/plot_venv`` and runs the plot script there.

Production trim over mismatch
-----------------------------

The production procedure reads itest at code 16 and 3.3 V, chooses the code with
``trim/purediff_trim.tcl`` and holds it at 2.7, 3.3 and 3.6 V. The trim bench does all three
in one simulator run for each mismatch sample, and its figure is the worst error of the
reference current against 10 uA over the three supplies. Each process corner runs at 27 C
and 3.3 V, where production trims.

The beta multiplier's current goes as 1/(mu_n Cox R^2), so slow NMOS is paired with low
resistance and fast NMOS with high resistance. These pairings take the untrimmed current
farthest from its target and load the trim range and the procedure's prediction most. The
locked corners of the specification pair them the other way, where the two shifts partly
cancel. Capacitance has no part in a DC trim and follows the resistors, as the HBT corner
does, since the macro has no bipolar device.

{{corners trim column=Choice
  tt=typical
  ss_bcs="slow NMOS, low resistance: highest untrimmed current"
  ff_wcs="fast NMOS, high resistance: lowest untrimmed current"
  sf_bcs="slow NMOS sets the current, low resistance"
  fs_wcs="fast NMOS sets the current, high resistance"}}

{{if ran trim}}
The record was run on commit {{commit}} with::

    {{command trim}}

It ended with {{ended trim}}.
{{else}}
This record could not be made: {{why trim}}.
{{end}}

{{if passed trim_figures}}
It ran {{fact trim_figures/facts.txt samples}} mismatch samples a corner. The tables and
figures below were read from the samples' logs with::

    {{command trim_figures}}

{{table trim_figures/corners.csv}}

Reading is itest at code 16 before trim. Mean, sigma and worst are those of the reference
current at 3.3 V after trim, the worst being the sample farthest from 10 uA. The worst error
is the bench's figure, the largest of the three supplies, against the specification's 3%.

The tester entry accepts readings from {{fact trim_figures/facts.txt accepted_low}} to
{{fact trim_figures/facts.txt accepted_high}} uA (found by bisection on ``tclsh
trim/purediff_trim.tcl``). The lowest reading, {{fact trim_figures/facts.txt lowest}}, lies
{{fact trim_figures/facts.txt lowest_margin}}% above the lower end, and the highest,
{{fact trim_figures/facts.txt highest}}, {{fact trim_figures/facts.txt highest_margin}}%
below the upper end.

The procedure refused {{fact trim_figures/facts.txt refused_or_none}} of the
{{fact trim_figures/facts.txt all}} readings, and
{{fact trim_figures/facts.txt failed_or_none}} of them failed for another reason.

{{include trim_figures/failures.txt}}

signoff's files agree as follows. spec/values.csv holds
{{fact trim_figures/facts.txt values}} values of the row against
{{fact trim_figures/facts.txt trimmed}} trimmed samples, and report.json gives the row
{{fact trim_figures/facts.txt status}}: "{{fact trim_figures/facts.txt text}}".
{{else}}
The record's tables could not be made: {{why trim_figures}}.
{{end}}

Refused samples
~~~~~~~~~~~~~~~

A refused reading makes the trim bench exit with 1 and its message, so that run gives no
value. To show how such a sample appears, ``make records`` also runs the same bench at
fast NMOS with high resistance at -40 C, below the temperature of production, where every
reading falls under the trim range, beside two typical samples that trim
(``records/purediff_ota_refusal.toml``). This is not a production condition.

{{if ran refusal}}
It was run on commit {{commit}} with::

    {{command refusal}}

It ended with {{ended refusal}}.
{{else}}
That run could not be made: {{why refusal}}.
{{end}}

{{if passed refusal_figures}}
Its samples were read with::

    {{command refusal_figures}}

{{table refusal_figures/samples.csv}}

report.json gives the row {{fact refusal_figures/facts.txt status}}:
"{{fact refusal_figures/facts.txt text}}". spec/values.csv holds
{{fact refusal_figures/facts.txt values}} values of the row against
{{fact refusal_figures/facts.txt trimmed}} samples that trimmed. report.json names
{{fact refusal_figures/facts.txt named}} of the {{fact refusal_figures/facts.txt refused}}
refused samples. Refusals are therefore counted from each sample's command.log, as in the
tables above.
{{else}}
Its samples could not be read: {{why refusal_figures}}.
{{end}}

Model card
----------

{{if passed model_build model_fit}}
The model was compiled on commit {{commit}} with::

    {{command model_build}}

It was fitted at tt on commit {{commit}} with::

    {{command model_fit}}

{{else}}
The model card could not be made: {{why model_build model_fit}}.
{{end}}

{{if passed model_figures}}
That run wrote ``{{fact model_figures/facts.txt card}}``, and both model records use this
card as it is. The tables of this section and the next were made from the card, the
transfers and the spectra with::

    {{command model_figures}}

{{table model_figures/card.csv}}
{{end}}

Linearity of the gain-of-two stage
----------------------------------

The gain-of-two stage of the pga bench is switched-capacitor, so its inputs have no DC path
and a DC transfer cannot be run on it. The record uses the same gain of two with resistors,
1 MOhm in and 2 MOhm back on each side, around the model at tt
(``records/model_linearity.sp``), and the same network around the macro beside it. The
source common mode puts the amplifier's inputs at 0.9 V and vocm is 1.35 V. The differential
input is swept over +-0.5 V in 101 steps, so the differential output spans +-1 V. A straight
line is fitted by least squares, and the residual is the output less that line. Its largest
value is given in mV of differential output and in % of the output full scale, taken as the
ideal span of 2 V.

{{if passed model_build model_fit linearity}}
The model's transfer was run on commit {{commit}} with::

    {{command linearity}}
{{else}}
The model's transfer could not be made: {{why model_build model_fit linearity}}.
{{end}}

{{if passed linearity_transistors}}
The same network around the macro, with {{drawn trim}} extracted (``records/linearity.sp``),
was run on commit {{commit}} with::

    {{command linearity_transistors}}
{{else}}
The transistors' transfer could not be made: {{why linearity_transistors}}.
{{end}}

{{if passed model_figures}}
{{table model_figures/transfer.csv}}
{{else}}
The tables of the model records were not made:
{{why model_build model_fit linearity linearity_transistors noise_transistors noise_model model_figures}}.
{{end}}

{{if passed model_build model_fit linearity}}
Note that the model's only large-signal terms are the tanh limit of its output current and
the clamps at vsat from either rail. In this closed loop the differential input of the model
stays near zero and each output stays within 0.85 to 1.85 V, so neither is reached, and its
residual is that of a linear circuit. The transistors' column is the measure of the stage's
own linearity.
{{end}}

Noise spectrum, model beside transistors
----------------------------------------

Both spectra use the open-loop set-up of the noise bench: 2 pF cap_cmim on each output, the
slow offset loop and noiseless 100 Ohm sources, at tt, 27 C, 3.3 V and vicm 0.9 V, from 1 Hz
to 100 MHz with 20 points a decade. The transistors run through signoff with every
leaf extracted (``records/noise_spectrum.sp``), and the model in plain ngspice
(``records/model_noise.sp``). Each writes its input-referred spectrum with wrdata into its
run folder.

{{if passed noise_transistors}}
The transistors' spectrum was run on commit {{commit}} with::

    {{command noise_transistors}}
{{else}}
The transistors' spectrum could not be made: {{why noise_transistors}}.
{{end}}

{{if passed model_build model_fit noise_model}}
The model's spectrum was run on commit {{commit}} with::

    {{command noise_model}}
{{else}}
The model's spectrum could not be made: {{why model_build model_fit noise_model}}.
{{end}}

{{if passed model_figures}}
{{table model_figures/spectra.csv}}

Over the whole sweep the model lies within {{fact model_figures/facts.txt gap_size}}% of the
transistors, the widest gap being {{fact model_figures/facts.txt gap}}. Within 1 kHz to 1
MHz, where the model bench fits the noise, the widest gap is
{{fact model_figures/facts.txt fit_band_gap}}.
{{end}}

{{if passed plot}}
The plot was drawn from these two spectra on commit {{commit}} with::

    {{command plot}}

.. image:: noise_spectrum.png
   :alt: input-referred noise of the transistors and the model
{{else}}
The plot was not drawn: {{why plot}}. ``doc/noise_spectrum.png`` is not from this run if it
exists.
{{end}}

Chopped variant in use
----------------------

The chopped variant's own rows judge each static chop state, and its flicker row is an
estimate from .noise. These two records run the variant the way the ADC uses it: the
gain-of-two stage of the chop_pga testbench (2 pF sampling, 1 pF feedback and 2 pF load a
side, the bench's own reset switches) at tt, with one sample every 1 us and chop toggled in
every reset. The tone record reads each sample 5 ns before the next reset, as chop_pga reads
it, and the noise record 10 ns before, because ngspice writes a read time into a measure
with six digits, too few for 5 ns past 1 ms. The pair average is y_k = (x_k + x_(k-1))/2.
The records were made on commit {{commit chop}}. ``make records`` runs their steps after the
base macro's, and ``make chop_records`` runs them alone, beside the base macro's steps of an
earlier run in build/records, and writes this note again. The plots are drawn by
``scripts/records.py`` in the same virtual environment as the noise plot.

Streamed noise
~~~~~~~~~~~~~~

ngspice's devices make no noise in a transient, so the record injects the flicker noise that
.noise gives for the core. The noise of the input pair and of the NMOS sinks enters as a
current gm*v/2 from one folding node to the other, and that of the top sources as the same
current between the two top nodes. A current of gm*v/2 between the two nodes of a pair
equals v at the pair's input. A source in series with a gate would need bench parts in the
cell, which the cells do not carry. Both node pairs lie inside the choppers, so the injected
noise is modulated as the devices' own would be. The deck reaches the nodes by their
hierarchical names (``xdut.xmacro.xcore.folda`` and the like) and checks, before it reads a
sample, that each named node sits at the level of the node it is switched to. A name that
missed would leave its source on a new node of its own.

{{if passed chop_sizing chop_sources}}
The sources are sized from .noise of the same macro at tt, in the straight state at vicm
0.9 V (``records/chop_noise_sizing.sp``, with the drive of the variant's noise bench), run
on commit {{commit chop}} with::

    {{command chop_sizing}}

Each group's input-referred spectrum is its devices' output noise over the gain. Its flicker
part is the density squared less its value at 10 MHz, fitted as K*(1 kHz/f)^alpha from 10 Hz
to 10 kHz. The pair gives {{figure chop_stream/sizing.txt pair_flicker_1k_nv}} nV/rtHz at 1
kHz (alpha {{figure chop_stream/sizing.txt pair_alpha}}), the sinks
{{figure chop_stream/sizing.txt sinks_flicker_1k_nv}} nV/rtHz (alpha
{{figure chop_stream/sizing.txt sinks_alpha}}) and the top sources
{{figure chop_stream/sizing.txt tops_flicker_1k_nv}} nV/rtHz (alpha
{{figure chop_stream/sizing.txt tops_alpha}}), each law within
{{figure chop_stream/sizing.txt pair_fit_error_pct}}%,
{{figure chop_stream/sizing.txt sinks_fit_error_pct}}% and
{{figure chop_stream/sizing.txt tops_fit_error_pct}}% of its points. Together they hold
{{figure chop_stream/sizing.txt group_share_pct}}% of the macro's flicker power at 1 kHz,
and the rest (cascodes, bias_gen, cmfb_amp, reference) is left out. The pair's gm at the
operating point is {{figure chop_stream/sizing.txt gm_pair_ms}} mS.

The noise was written with::

    {{command chop_sources}}

``scripts/records.py`` draws Gaussian white noise from numpy's default generator with the
seed ``CHOP_NOISE_SEED`` of the Makefile, {{figure chop_stream/sizing.txt seed}}, shapes it
in the frequency domain to the fitted laws and writes it as two PWL sources on a
{{figure chop_stream/sizing.txt step_ns}} ns grid ({{figure chop_stream/sizing.txt points}}
points each, half a step off the clock edges). The folding source carries the pair and the
sinks, the top source the top sources. The noise is periodic over the run, so it holds no
component below 1/(2050 us), about 490 Hz. Both runs include the same file.
{{else}}
The noise sources could not be sized or written: {{why chop_sizing chop_sources}}.
{{end}}

{{if passed chop_stream}}
The stage streamed {{figure chop_spectrum/figures.txt samples}} samples at tt, chopped (chop
toggled in every reset) and unchopped (chop held high, the straight state, from the first
sample on), with its input at vicm, both runs side by side on one core each, with::

    {{command chop_stream}}
{{else}}
The streamed runs could not be made: {{why chop_stream}}.
{{end}}

{{if passed chop_estimate}}
The variant's own estimate was taken from its chop_noise bench with::

    {{command chop_estimate}}
{{else}}
The chop_noise estimate could not be made: {{why chop_estimate}}.
{{end}}

{{if passed chop_sizing chop_sources chop_stream chop_estimate chop_spectrum}}
The spectra were computed with::

    {{command chop_spectrum}}

Every figure below is at the stage's input: the {{figure chop_spectrum/figures.txt pairs}}
pair averages are divided by the stage's gain of 2. The spectrum is Welch's estimate with a
Hann window, segments of {{figure chop_spectrum/figures.txt segment}} pair averages
overlapping by half ({{figure chop_spectrum/figures.txt segments}} segments), the mean of
each segment removed and the density one-sided. Its lowest bin,
{{figure chop_spectrum/figures.txt bin_hz}} Hz, is the figure at 1 kHz. The .noise spectra
are at the pair's input, so they are multiplied by the stage's noise gain over 2. The record
measures that noise gain itself, as the transfer from the injected noise to the unchopped
samples below 20 kHz: {{figure chop_spectrum/figures.txt noise_gain}} (the base macro's
stage gave 3.78, and CH1 adds to each summing node). A least-squares split of the samples
gives {{figure chop_spectrum/figures.txt read_gain}} on the error at the read and
{{figure chop_spectrum/figures.txt open_gain}} on the error 10 ns before the reset opens.
The reset does not sample the error away, and part of the error at its opening stays on the
capacitors.

At 1 kHz, at the stage's input:

- unchopped, streamed: {{figure chop_spectrum/figures.txt unchopped_1k_nv}} nV/rtHz
- chopped, streamed: {{figure chop_spectrum/figures.txt chopped_1k_nv}} nV/rtHz, {{figure chop_spectrum/figures.txt suppression_1k_db}} dB under the unchopped
- white floor, .noise at 100 kHz: {{figure chop_spectrum/figures.txt floor_nv}} nV/rtHz
- chopped with the floor added in quadrature: {{figure chop_spectrum/figures.txt chopped_with_floor_1k_nv}} nV/rtHz
- chop_noise estimate: {{figure chop_spectrum/figures.txt estimate_1k_nv}} nV/rtHz

The chopped record with the floor lies {{figure chop_spectrum/figures.txt excess_1k_pct}}%
over the floor, where the chop_noise estimate lies
{{figure chop_spectrum/figures.txt estimate_excess_pct}}% over it. The injected noise
through an ideal stage, in the same estimate, gives
{{figure chop_spectrum/figures.txt ideal_unchopped_1k_nv}} nV/rtHz unchopped and
{{figure chop_spectrum/figures.txt ideal_chopped_1k_nv}} nV/rtHz with an ideal chopper, and
the sized law gives {{figure chop_spectrum/figures.txt sized_flicker_1k_nv}} nV/rtHz
unchopped. At the pair's input the floor is
{{figure chop_spectrum/figures.txt floor_pair_nv}} nV/rtHz and the estimate
{{figure chop_spectrum/figures.txt estimate_pair_1k_nv}} nV/rtHz.

From the lowest bin to 45 kHz the injected flicker leaves
{{figure chop_spectrum/figures.txt chopped_band_uv}} uV rms chopped and
{{figure chop_spectrum/figures.txt unchopped_band_uv}} uV rms unchopped, against
{{figure chop_spectrum/figures.txt floor_band_uv}} uV rms of the white floor over the same
band.

The chopper moves the flicker near 500 kHz down to low frequency, and the flicker at 1 kHz
up to 499 kHz, so the chopped figure is mostly the former. An ideal chopper on the same
noise accounts for {{figure chop_spectrum/figures.txt ideal_chopped_1k_nv}} nV/rtHz of it,
and the stage adds the rest. The lowest bin of this estimate sees only about five degrees of
freedom, and on synthetic 1/f noise of the same length it read about 12% low in density on
average. The unchopped figure is therefore compared with the same estimate of the injected
noise, which it matches, rather than with the sized law.
{{else}}
The spectra could not be computed:
{{why chop_sizing chop_sources chop_stream chop_estimate chop_spectrum}}.
{{end}}

{{if passed chop_plot}}
The plot was drawn on commit {{commit chop}} with::

    {{command chop_plot}}

.. image:: chop_stream_noise.png
   :alt: streamed noise of the chopped variant, chopped and unchopped, beside .noise
{{else}}
The plots were not drawn: {{why chop_plot}}. ``doc/chop_stream_noise.png`` and
``doc/chop_pair_gain.png`` are not from this run if they exist.
{{end}}

The record leaves out:

- the chopper switches' own noise, including the 8kT*Ron of CH1 at the input
- the white noise of every device, which is added only as the .noise floor in quadrature
- the flicker of the cascodes, bias_gen, cmfb_amp and the reference
- the kT/C noise of the bench's sampling and reset switches, and their charge
- clock jitter, since every clock is an ideal PWL source
- mismatch, so the static residual that chop_noise adds is absent
- flicker below about 490 Hz and above 10 MHz

It is one realization of one seed at one corner.

Gain of the pair averages
~~~~~~~~~~~~~~~~~~~~~~~~~

Seven tones on bins 1, 4, 8, 11, 12, 14 and 18 of 256 pair averages (3.9 to 70 kHz), 40 mV
of differential input each, run through the chopped stage at 1 MS/s
(``records/chop_tones.sp``). The level of each sample is held through the amplifying phase
and returns to vicm in the reset, as chop_pga's steps do, and chop toggles in every reset.
The 257 samples repeat after 256 pair averages, so a rectangular DFT over them puts each
tone on its bin. The gain is that of the pair averages over twice the input the macro saw at
the same bin, beside |cos(pi f T)| at T = 1 us.

{{if passed chop_levels chop_tones chop_gain}}
The levels were written with::

    {{command chop_levels}}

The stage was run with::

    {{command chop_tones}}

The gains were computed with::

    {{command chop_gain}}

{{table chop_gain/gain.csv "Tone (kHz)" "Pair averages / 2" "cos(pi f T)" "Difference (%)" "Single samples / 2"}}

Within 45 kHz the pair averages follow |cos(pi f T)| within
{{figure chop_gain/figures.txt worst_band_pct}}%, and their droop from the lowest tone is
{{figure chop_gain/figures.txt droop_band_pct}}%. The difference is the stage's own gain
error, which the single samples show too.
{{else}}
The tone record could not be made: {{why chop_levels chop_tones chop_gain}}.
{{end}}

{{if passed chop_plot}}
.. image:: chop_pair_gain.png
   :alt: gain of the pair averages against cos(pi f T)
{{end}}
