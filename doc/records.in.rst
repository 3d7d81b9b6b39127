Records made outside CI
=======================

These records are made outside CI by ``make records``, which runs every step below whatever
the others did and writes this note from what they left, failures included. They were made
on commit {{commit}}. The trim record runs the transistors through signoff. The model's records
take the card fitted by a fresh run of the model bench at tt and run it in plain ngspice, with
the compiled model loaded by ``pre_osdi`` and the kit's tt libraries included.

The noise plot is drawn by ``scripts/noise_plot.py`` with matplotlib. The EDA Python has no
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
The record was run with {{samples trim:trim}} mismatch samples a corner on commit {{commit}} with::

    {{command trim}}

It ended with {{signoff_line trim}} (exit {{status trim}}).

{{trim_table trim:trim}}

Reading is itest at code 16 before trim. Mean, sigma and worst are those of the reference current at 3.3 V after trim, the worst being the sample farthest from 10 uA. The worst error is the bench's figure, the largest of the three supplies, against the specification's 3%.

The tester entry accepts readings from {{accepted low}} to {{accepted high}} uA (found by bisection on ``tclsh trim/purediff_trim.tcl``). The lowest reading, {{reading trim:trim lowest}}, lies {{reading trim:trim lowest margin}}% above the lower end, and the highest, {{reading trim:trim highest}}, {{reading trim:trim highest margin}}% below the upper end.

The procedure refused {{count trim:trim refused zero=none}} of the {{count trim:trim all}} readings, and {{count trim:trim failed zero=none}} of them failed for another reason.

{{sample_list trim:trim refused failed}}

signoff's files agree as follows. spec/values.csv holds {{values_count trim:trim}} values of the row against {{count trim:trim trimmed}} trimmed samples, and report.json gives the row {{report trim:trim status}}: "{{report trim:trim text}}".
{{else}}
This record could not be made: {{why trim}}.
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

It ended with {{signoff_line refusal}} (exit {{status refusal}}).

{{sample_table refusal:trim}}

report.json gives the row {{report refusal:trim status}}: "{{report refusal:trim text}}". spec/values.csv holds {{values_count refusal:trim}} values of the row against {{count refusal:trim trimmed}} samples that trimmed. report.json names {{named refusal:trim}} of the {{count refusal:trim refused}} refused samples. Refusals are therefore counted from each sample's command.log, as in the tables above.
{{else}}
That run could not be made: {{why refusal}}.
{{end}}

Model card
----------

{{if passed model_build model_fit}}
The model was compiled on commit {{commit}} with::

    {{command model_build}}

It was fitted at tt on commit {{commit}} with::

    {{command model_fit}}

That run wrote ``{{path card}}``, and both model records use this card as it is.

{{card card}}
{{else}}
The model card could not be made: {{why model_build model_fit}}.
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
The same network around the macro, with ota_core and cmfb_amp extracted (``records/linearity.sp``), was run on commit {{commit}} with::

    {{command linearity_transistors}}
{{else}}
The transistors' transfer could not be made: {{why linearity_transistors}}.
{{end}}

{{transfer_table model_build+model_fit+linearity:Model=transfer_model linearity_transistors:Transistors=transfer_transistors}}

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
to 100 MHz with 20 points a decade. The transistors run through signoff with ota_core and
cmfb_amp extracted (``records/noise_spectrum.sp``), and the model in plain ngspice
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

{{spectra_table noise_transistors:Transistors=noise_transistors model_build+model_fit+noise_model:Model=noise_model}}

{{if passed noise_transistors model_build model_fit noise_model}}
Over the whole sweep the model lies within {{gap noise_model noise_transistors size}}% of the transistors, the widest gap being {{gap noise_model noise_transistors}}. Within 1 kHz to 1 MHz, where the model bench fits the noise, the widest gap is {{gap noise_model noise_transistors from=1e3 to=1e6}}.
{{end}}

{{if passed plot}}
The plot was drawn from these two spectra on commit {{commit}} with::

    {{command plot}}

.. image:: noise_spectrum.png
   :alt: input-referred noise of the transistors and the model
{{else}}
The plot was not drawn: {{why plot}}. ``doc/noise_spectrum.png`` is not from this run if it exists.
{{end}}
