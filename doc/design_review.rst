Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked
concrete cases through it by hand, without simulation. Each finding below changed the plan.
The last column names the bench, row or run that covers it now, or says that it is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bench loop from each output to the opposite input sits the pair at 1.35 V, so the
       rows at vicm 0.6 and 1.2 V measure one wrong point.
     - high
     - The ac bench cancels the differential output offset at DC only, around inputs held
       at vicm. Every deck that biases the pair prints ``vicm_seen``.
     - Own rows ``vicm_ac``, ``vicm_cmfb``, ``vicm_noise``, ``vicm_psrr`` and
       ``vicm_offset`` hold the gate common mode within 10 mV of vicm.
   * - R2
     - An injector released on the NMOS gate voltage lets go while the loop is still in weak
       inversion, and a ref_amp tail mirrored from pg has no current before start-up.
     - high
     - The injector watches a small PMOS copy of the pg current and releases at about 30% of
       the reference current. The ref_amp tail is mirrored from the NMOS gate line.
     - Rows ``startup_time`` and ``startup_release``. The startup deck prints the copy's
       current at release. The planted fault of an injector that never releases. On the
       1 ms ramp the copy carries only 0.012 uA when the injector lets go at about 1.1 V of
       supply, well under the planned 30%. The loop then starts by itself and settles in
       3 to 6 us at every corner, so no row fails, but the release point is not the plan's.
   * - R3
     - Copies to itest and bias_gen sit at other drain voltages than the core, so they move
       by about 1.8% from 3.3 to 2.7 V.
     - high
     - Both core branches are cascoded with the copies' bias.
     - Row ``trim`` (code chosen at 3.3 V, held at 2.7 and 3.6 V) and the recorded itest
       supply sweep, which moves under 0.001% from 2.7 to 3.6 V at code 16.
   * - R4
     - Start-up time from the start of a 1 ms ramp fails by twenty times, and from its end it
       comes out negative.
     - medium
     - Power-up is timed from avdd crossing 2.7 V and enable from the en edge, to the last
       exit from 1% of the final current, as max(0, t), held within 1% to the end.
     - Row ``startup_time``.
   * - R5
     - A slip in the OTA is refitted into the model, so ``model_ugf`` cannot catch it, and a
       halved tail still meets ugf and pm.
     - medium
     - The planted OTA fault slows the folding nodes so pm falls under 60 degrees and the
       model's second pole moves. Starved cascodes (narrower top sources) were tried first,
       but the common-mode loop then ran out of range and the operating point was lost, which
       is a crash and not a catch. The fault now draws the NMOS folding cascodes at the
       sinks' 4 um length.
     - Fault ``cascode_sink_length`` on row ``model_pm``. In the ``make test`` run on
       ac78aef the fitted second pole fell to 71 to 81 MHz and model_pm failed at ff_cold
       (56.6 deg) and ff_hot (58.5 deg).
   * - R6
     - Flicker of the current sources was left out of the noise budget, which reaches
       15.7 nV/rtHz at ss_hot.
     - high
     - Every flicker source is budgeted, with sinks of at least 200 um2 and top sources of
       at least 60 um2, made long rather than at high overdrive.
     - Row ``noise`` at every corner. The split between pair, sinks and top sources was
       measured on the schematic core ("Noise attempt on the OTA core"). Extracted devices
       are renamed a finger each, so the noise deck names no device. It gives the noise that
       reaches the output through each of bias_gen's lines, and the rest as one share.
   * - R7
     - CI runs about 300 decks, not 170, and takes about an hour on 2 cores.
     - medium
     - The trim checks its three supplies in one deck with alterparam, small-signal decks
       stay .op, .ac and .noise, and transients stay short.
     - The deck-time table and the whole CI time in the README. With ota_core and cmfb_amp
       drawn, the whole of CI (168 bench runs, DRC, LVS and extraction of both cells, and
       two planted faults) took 174 s on 8 cores. With every leaf drawn and the top, the
       clean-clone run of e958291 took 1,743 s, beside another run on two cores.
   * - R8
     - At the 15 to 16 carry four closed switches become one, and a 20 Ohm switch takes the
       quantisation error to 1.3%.
     - medium
     - Each switch stays under 5 Ohm at 2.7 V, and the itest mirror has at least 200 um2 a
       device at 0.5 V overdrive.
     - Row ``trim`` with mismatch at three corners, and trim without mismatch at the
       crossings of ``make crossings`` (see "Crossing runs"), slow transistors with low
       resistance among them.
   * - R9
     - The sensing resistors cap the gain at gm times Rsense, 59.4 dB at ff_hot with 2 MOhm.
     - medium
     - Rsense of at least 4 MOhm a side, cascodes at least 1 um long. F1 later took the
       strings to 2.07 MOhm a side, and the gain stayed above 65 dB at every corner.
     - Row ``gain`` at every corner.
   * - R10
     - Swing, noise and headroom budgets contradicted each other, and no bench drove the
       full swing.
     - high
     - A noise factor of 2.1 with 0.35 V sinks and 0.4 V top sources, and pga steps of
       0.5 V differential so each output reaches both ends of vocm +- 0.5 V.
     - Rows ``function_tt`` and ``function``.

Review of the first circuit
---------------------------

The landed macro, with every binding row met on the schematic at five corners, was read as
netlists and testbenches and run through extra cases. The findings below were measured, not
worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Each 4.6 MOhm sense string carried about 0.85 pF to the substrate against a 1 pF
       bypass. A 1 uA step into each output overshot the final common-mode shift by 43% and
       settled only after 30 to 50 us, which cmfb_pm cannot see.
     - high
     - Strings of 2.07 MOhm a side (four rppd of ten 100 um legs) under a 3.6 pF bypass,
       about ten times the strings' capacitance. Five attempts are in "Slow doublet in the
       CMFB sense strings".
     - The cmstep testbench and the own row ``cm_settle`` (at most 10% at 1 us) at every
       corner and both input common modes.
   * - F2
     - The gain-of-two error fell from 0.25% at 300 ns to 0.157% at 1.4 us, a slow tail
       of about 0.1%.
     - low
     - The tail was the sense strings' own capacitance and went with F1. What remains is
       the static error of the stage, as "Settling of the gain-of-two stage" shows.
     - The pga testbench prints the error at 200 ns, 500 ns and 1 us after each step.
   * - F3
     - With avdd at 3.3 V an en held at 2.0 V kept the reference off, because en drove
       the pull-up on pg directly.
     - low
     - en drives one threshold inverter inside bias_ref, followed by a restoring one, so
       every enable device switches rail to rail. The threshold is 49 to 50% of avdd at
       every corner ("Enable threshold").
     - Rows ``startup_time`` and ``startup_release``, and the reported row ``en_threshold``
       of the threshold testbench at every corner.
   * - F4
     - The start-up injector lets go at about 0.012 uA of copy current, not at 30% of the
       reference current.
     - info
     - None. The loop then starts by itself and settles within 7 us at every corner and
       crossing.
     - Rows ``startup_time`` and ``startup_release``, and startup at each crossing.
   * - F5
     - The cmfb testbench repeated the top's wiring and wire loads to open the
       common-mode loop.
     - aesthetics
     - ``purediff_ota`` wraps ``purediff_ota_split``, which brings cmc out on two ports,
       so the wiring and wire loads are written once.
     - The cmfb testbench instantiates ``purediff_ota_split``.

Review of the landed macro and of the chopped variant's plan
------------------------------------------------------------

The landed macro was run from a clean clone and through extra cases in a scratch copy (G1
to G4). The plans of the chopped variant and of the hard macro were read by one reviewer who
worked concrete cases by hand (H1 to H5).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - ``git clone`` then ``make sim`` stopped in 1.6 s with "there is no file
       build/gds/ota_core.gds", because ``sim`` simulates the drawn cells without building
       them. CI ran only ``make test``, which does.
     - high
     - ``sim`` and ``signoff`` depend on ``layout``, and ``.ci/run`` runs ``make sim`` on
       its clean checkout before ``make test``.
     - ``.ci/run`` on a clean clone.
   * - G2
     - Three document generators each carried a value reader, a table writer and limit
       text, and two held their prose in Python strings, so reporting code outweighed the
       circuit.
     - aesthetics
     - One filler, ``scripts/fill_doc.py``, fills the hand-written templates of the
       datasheet, the crossings note and the records note.
     - The filler's tests in ``make unit``.
   * - G3
     - After a 1 uA step into each output the output common mode jumped 10.47 mV within
       50 ns and peaked at 10.77 mV against a final 8.92 mV at tt, 21% over final, which
       nothing reported.
     - low
     - The cmstep testbench's peak is the reported row ``cm_step_peak`` and stands in the
       datasheet beside the final shift.
     - Row ``cm_step_peak`` at every corner and both input common modes.
   * - G4
     - At the fast-NMOS, high-resistance pairing the lowest of 500 itest readings lies 2.8%
       inside the trim procedure's accepted range, and at -40 C such readings fall outside.
     - info
     - None, since production trims at 27 C.
     - The trim record of ``make records``.
   * - H1
     - The pair average's effect depends on the sample interval, which nothing fixed. At the
       bench's 3.5 us a 1 kHz error passes at -39 dB, at 100 us at -10 dB, and the signal
       itself is attenuated by abs(cos(pi f T)).
     - medium
     - The variant requires a sample interval T of at most 1 us and a sliding pair average.
       Its flicker figure uses sin^2(pi f T) at T = 1 us, and the datasheet states the band
       f <= 0.045/T for 1%.
     - Rows ``function`` (chop_pga at T = 1 us) and ``flicker_region_noise`` of
       ``signoff/purediff_ota_chop.toml``.
   * - H2
     - Microvolt rows read from a transient at reltol 1e-4, which accepts about 135 uV on a
       1.35 V node, with a noise gain of 3 where 3.78 was measured, and with the bench's own
       reset-switch charge counted as the amplifier's.
     - medium
     - The residual offset and the static suppression come from DC operating points in each
       static chop state, referred to the input by the offset deck's loop. The transient
       judges the function and prints the reset-switch term on its own line.
     - Rows ``residual_offset``, ``suppression_pair``, ``suppression_sink``,
       ``suppression_top`` and the reported row ``reset_charge``.
   * - H3
     - A transmission gate at CH1 adds nothing at 2.7 V, ss_cold and vicm 1.2 V, and two
       non-overlapping phases leave every PMOS switch on in the gap.
     - low
     - CH1 is NMOS only, sized on noise and summing-node capacitance together. chop_clock
       gives the NMOS and the PMOS switches their own phase pairs, and CH2 and CH3 make
       before they break, so no folding or top node floats.
     - Rows ``phase_overlap_n``, ``phase_overlap_p`` and ``phase_settle`` of the chop_pga
       testbench at every edge of its run, row ``noise`` of the variant in both states, and
       row ``function``.
   * - H4
     - The variant's rows would claim the extracted core's limits on schematics.
     - medium
     - The variant's amplifier rows were schematic figures until ota_core_chop and
       chop_clock were drawn. Both are drawn now, and every row of the variant runs on the
       extracted leaves.
     - The layout keys of ``signoff/purediff_ota_chop.toml``, the two cells' own
       configurations and ``signoff/purediff_ota_chop_macro.toml``.
   * - H5
     - An obstruction over the edge pins passes signoff's lef check, which tests size, pins
       on their nets' metal and that all metal is covered, and still leaves the chip's router
       no access to the macro.
     - medium
     - The LEF is written by Magic's ``lef write -hide`` from the built GDS, which cuts every
       pin out of its layer's obstruction. Every port is labelled over a rectangle that
       reaches the macro's boundary, and avdd and avss are marked as power and ground.
     - The own check ``benches/lef_access.py`` on build/lef/purediff_ota.lef (rows
       ``missing_ports``, ``blocked_pins``, ``inner_pins`` and ``supply_use`` of
       ``signoff/purediff_ota.toml``), with a planted abstract that obstructs every pin among
       the cases of ``tests/test_lef_access.py``.

Review of the chopped variant and of the plan to draw it
--------------------------------------------------------

The landed variant was run from a clean clone and through extra cases in a scratch copy (a
chop toggle during amplification, a missed toggle, chop from a weak driver, en cycled with
chop running, the chopped stage at four crossings), and every case passed. The plan to draw
it was read by one reviewer working concrete cases by hand (J1 and J2 on the landed work, K1
to K3 on the plan).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - scripts/ held 2,177 lines against 393 lines of circuit in cells/, with 1,229 more
       lines of tests. The filler had some sixty template functions and a document language
       of its own, and the variant's record added three scripts of 624 lines.
     - medium (aesthetics)
     - scripts/ is 1,300 lines on c750f55 (2,261 before). The filler reads signoff's
       values.csv as written and fills the three templates with a short set of fields, and
       one script, ``scripts/records.py``, makes every record's tables and plots, the
       variant's streamed record included. signoff's table.md is not used, since it gives
       only the least, the worst and the greatest value of a row, and the datasheet gives the
       typical value and the worst at each corner. The datasheet remade from the run of
       e958291 is byte-identical, the crossings note holds the same 182 figures, and the
       plots are pixel-identical on the same inputs.
     - ``tests/test_fill_doc.py`` and ``tests/test_records.py`` in ``make unit`` (573 lines,
       961 before), with known answers, unequal values in both orders, and garbled or
       missing inputs that must stop the filler.
   * - J2
     - The held-state offset differs between netlists: 0.43 mV for the base macro with
       ota_core extracted, 0.60 mV with its schematic, 0.77 mV for the variant, one sigma of
       30 samples at tt.
     - info
     - None. Thirty samples give a sigma to about 13%, and the kit's mismatch model may
       scale with how a device is split.
     - The datasheet names the netlists of each run beside its figures.
   * - K1
     - The folding pole sits at about 4 x UGF with 0.68 pF on each folding node, and the
       schematic already holds about 0.6 pF (76.2 deg worst phase margin). 0.5 pF more of
       drawn chopper would take the margin to about 67 deg.
     - medium
     - ota_core_chop puts each CH2 switch against its cascode's source, so one cross wire a
       side lands on a folding node. The extracted wiring on the folding nodes is 59.0 and
       57.2 fF (57.0 and 54.7 fF on ota_core's), and the drawn core's crossed-state margin
       is higher than the schematic's at tt, ss_cold and ff_hot (77.4 deg worst against
       76.3 deg). With CH1 drawn the stage's noise gain is 4.05 to 4.13 against 4.5, in the
       clean-clone run of e30876d ("Layout of ota_core_chop").
     - Row ``pm`` of ``signoff/ota_core_chop.toml`` (crossed state, at least 73.2 deg), with
       the summing nodes and the noise gain as its reported rows.
   * - K2
     - With en low and chop toggling at 1 MS/s, each edge charged 0.55 pF of phase lines
       from avdd: 1.6 to 2.6 uA with the rest of the macro off.
     - low
     - chop_clock takes en and NANDs it with chop, so the lines rest in the crossed state
       while en is low. The standby case then showed the bias lines floating with en low
       in both macros (27.4 nA at ff_hot for the variant, rising over milliseconds), so
       bias_gen now holds vbp, vbpc and vbcm at avdd while en is low.
     - Row ``standby_current`` of ``signoff/purediff_ota_chop.toml`` at every corner, chop
       toggling, at most 15 nA (2.17 to 6.17 nA in the clean-clone run of e30876d), and the
       base macro's reported row ``standby_current`` read at 1 ms.
   * - K3
     - The clock's own straps do not keep its edge charge out of the core: about 0.3 pC an
       edge couples through CH1's gates and the pair into the tail.
     - info
     - None. Every edge falls in the stage's reset, and the variant's notes say so instead
       of claiming isolation.
     - Row ``function`` of ``signoff/purediff_ota_chop.toml`` and of
       ``signoff/purediff_ota_chop_macro.toml``, with chop toggling in each reset.
   * - K4
     - With en low bias_gen's iref line floats. Without the simulator's shunts XM3 draws
       426 nA from vbpc's pull-up at ss_hot.
     - medium
     - None yet. The datasheet says so.
     - Open, in ``signoff/pending``.
