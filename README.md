# purediff-ota

purediff-ota is a low-noise fully differential folded-cascode OTA for IHP SG13G2, built from sg13_hv devices, rppd resistors and cap_cmim capacitors for a 2.7 to 3.6 V supply over -40 to 85 C. It drives the switched-capacitor ADC input and the programmable-gain stage of a mixed-signal microcontroller. The macro owns its bias. A beta-multiplier reference, whose branch drains are held equal by a small differential amplifier, sets every gm through one rppd resistor, and a 5-bit ladder trims that resistor in production. It is delivered as a hard macro, GDS and LEF, built by script from the kit's device cells, and every row is simulated on the netlists extracted from its layout. A chopped variant, `purediff_ota_chop`, adds three choppers to the core and a chop pin, for conversions in the flicker region, and is delivered as a hard macro of its own in the same way.

```
              trim4..0  en                              vocm
                 |      |                                 |
          +------+-----+|   +--------+   +-----------+    |
          | trim_ladder |-rs-|bias_ref |   | cmfb_amp  |<---+
          +------------+    |  + start |   | R sense,  |<-- outp, outn
                            |  + test  |   | error amp |
          +---------+  pg   |  mirror  |   +-----+-----+
          | ref_amp |<----->|          |         | cmc
          +---------+ da,db +----+-----+         v
                                 | iref    +-----------+
                            +----v-----+   | ota_core  |--> outp
                            | bias_gen |==>| PMOS pair,|--> outn
                            +----------+   | folded    |<-- inp, inn
                           vbp vbpc vbnc vbn cascode   |
                                           +-----------+
  itest <-- bias_ref (copy of the reference current)
```

The chopped variant keeps every block above except the core, and adds the phase clock:

```
 inp,inn --[CH1]--> PMOS pair --> folding nodes (pair drains, sinks) --[CH2]--> NMOS cascodes --> outn,outp
                    top sources ----------------------------------------[CH3]--> PMOS cascodes ------^
 chop --> chop_clock --> NMOS and PMOS phase pairs, make-before-break --> CH1, CH2, CH3   (ota_core_chop)
```

## Results

Every figure below is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold and ff_hot, with input common modes of 0.6 and 1.2 V where a row asks for them), with 2 pF on each output. All six leaves are drawn, and every deck simulates the netlists extracted from their layouts (capacitance only), wired as in the top's schematic with the top's own extracted capacitance on each net between them. The two model rows compare the Verilog-A model with the transistors at each corner. signoff labels these figures "configured", which names the netlists that the configuration gives. The figures were made by `.ci/run` in a clean clone of commit c769d1e, where every row of the macro was met, and `build/signoff/purediff_ota/spec/table.md` holds the same table after such a run. That run did not sign the macro off, because the planted injector fault's run stopped at ss_cold on a time step (note "Start-up deck on a time step at en_slow"). af030eb mends the start-up deck, and its clean-clone run ended `SIGNOFF PASS` in every configuration with every planted fault caught; the datasheet is filled from that run. The column "Two leaves drawn" gives the figure of the clean-clone run of 386a485, when only ota_core and cmfb_amp ran extracted and the reference, the ladder and bias_gen were schematics with estimated wire loads. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives minimum, typical and maximum of every row of the macro and of the chopped variant from the run of e958291, with its curves.

| Row | Limit | Worst | Where | Two leaves drawn | Status |
|---|---|---|---|---|---|
| Differential DC gain | at least 60 dB | 68.5 dB | ff_hot, vicm 0.6 V | 68.5 dB | met |
| Unity-gain frequency | at least 15 MHz | 35.6 MHz | ss_hot, vicm 0.6 V | 35.4 MHz | met |
| Differential phase margin | at least 60 deg | 79.8 deg | ff_cold, vicm 0.6 V | 79.9 deg | met |
| CMFB loop phase margin | at least 45 deg | 59.4 deg | ff_cold, vicm 1.2 V | 59.6 deg | met |
| Input-referred noise at 100 kHz | at most 12 nV/rtHz | 8.60 nV/rtHz | ss_hot, vicm 0.6 V | 8.60 nV/rtHz | met |
| Noise at 100 kHz, typical (stretch) | at most 8 nV/rtHz | 7.31 nV/rtHz | tt | 7.31 nV/rtHz | met |
| Differential PSRR at 100 kHz (stretch, 6 mismatch samples a corner) | at least 50 dB | 97.0 dB | ss_hot, sample 6 | 97.0 dB | met |
| Gain-of-two stage error, typical | at most 0.5% | 0.172% | tt | 0.173% | met |
| Gain-of-two stage error | at most 1% | 0.212% | ff_hot, vicm 0.6 V | 0.213% | met |
| Gain-of-two stage error, whole macro extracted flat (own row, tt, ss_cold, ff_hot) | at most 1% | 0.212% | ff_hot, vicm 0.6 V | | met |
| Supply current at 3.3 V | at most 1.1 mA | 0.550 mA | tt | 0.550 mA | met |
| Reference settling after power-up, or the first rise of en after it | at most 20 us | 6.38 us | ss_hot | 5.59 us | met |
| Injector current once settled | at most 0.1% | 2.2e-6 % | ff_hot | 2.2e-6 % | met |
| Reference loop phase margin | at least 45 deg | 61.9 deg | ff_hot | 64.2 deg | met |
| Reference current after trim (10 mismatch samples at tt, ss_hot and ff_cold, 27 C) | at most 3% | 1.24% | ss_hot, sample 9 | 1.12% | met |
| Model against transistors, UGF | at most 10% | 0.002% | ff_cold | 0.002% | met, model |
| Model phase margin (own row) | at least 60 deg | 79.9 deg | ff_cold | 79.9 deg | met, model |
| Untrimmed input offset, one sigma of 30 samples | reported | 0.52 mV | tt | 0.43 mV | reported |
| Supply current with en low, 0.9 to 1 ms after power-up, with the simulator's shunts, not settled | reported | 4.06 nA | ff_hot | | reported |
| Output common-mode settling 1 us after a 1 uA step (own row) | at most 10% | 6.78% | ff_cold, vicm 0.6 V | 6.78% | met |
| Output common mode against vocm, one sigma of 30 samples (own row) | reported | 13.9 mV | tt | 13.4 mV | reported |
| LU.b and wide-metal spacing, own measurement on the six leaves and the top (own rows) | no violation | 0 | | 0 (two cells) | met, layout |
| Pin access of the LEF, own check (own rows) | no fault | 0 | | | met, layout |

Drawing the reference, the ladder and bias_gen moved few figures, and none near its limit:

- The reference settles later, 6.38 against 5.59 us at ss_hot, and its loop's margin fell from 64.2 to 61.9 deg at ff_hot. Between the two runs the reference gained its extracted capacitances, and its schematic two drawn details (the zero resistor bent in 14 legs, ref_amp's pair in two fingers). We did not separate the two effects.
- The trim's worst error rose from 1.12 to 1.24%, and the UGF, the phase margins and the stage's error moved by under 1%.
- The two mismatch statistics moved more (offset 0.43 to 0.52 mV, output common mode 13.4 to 10.5 mV, PSRR 97.0 to 95.0 dB, in the clean-clone run of e958291). The kit draws mismatch for each device of the netlist, and an extracted netlist has a device for each finger in a different order, so the 30 samples are other samples. Thirty samples give about 13% on a sigma.
- bias_gen's three standby pull-ups, added with the chopped variant's standby case, moved them again on c769d1e (output common mode 13.9 mV, PSRR 97.0 dB, offset 0.52 mV), for the same reason. The standby current is now read 0.9 to 1 ms after power-up (1.66 to 4.06 nA), where it read 2.4 to 13.2 nA at 20 to 30 us and still rose over milliseconds. Every other row is within 0.21% of the run of e958291 (the stage's error at its best corner).

The gain-of-two stage is the macro at work. It powers up from 0 V with its own reference and CMFB at trim code 16, then takes steps of +0.5 V and -0.5 V differential through 2 pF sampling capacitors into 1 pF feedback capacitors, so each output reaches both ends of 1.35 V +- 0.5 V. The error is read 500 ns after each step against twice the step. At tt (vicm 0.9 V) each output reached 0.844 and 1.855 V, and the error was 0.203%, 0.172% and 0.171% at 200 ns, 500 ns and 1 us (`make sim` in the clean-clone run of e958291).

Each deck that biases the input pair also prints the pair's gate common mode, and the project's own rows hold it within 10 mV of vicm. The open items, including everything that is not built yet, are listed in `signoff/pending`.

### Chopped variant

`purediff_ota_chop` is the macro with three choppers in its core and a chop pin, for conversions in the flicker region. It keeps the reference, the trim, bias_gen and cmfb_amp, and replaces ota_core with `ota_core_chop`. CH1 crosses the inputs onto the pair's gates, CH2 crosses the folding currents into the NMOS cascodes and CH3 crosses the top sources into the PMOS cascodes, so the offset and flicker of the pair, the sinks and the top sources change sign with chop. `chop_clock` gives the NMOS and the PMOS switches their own phase pairs, and both make before they break. In the gain-of-two stage chop toggles once a sample, while the stage is in reset, and the ADC's controller averages each pair of consecutive samples. The variant needs a sample interval T of at most 1 us, and its band for 1% gain error is f up to 0.045/T (45 kHz at 1 MS/s). The note "Chopped variant" in `doc/` gives the design, and the datasheet its pins, timing and figures.

`signoff/purediff_ota_chop.toml` holds the variant's own rows at the same five corners. None of them is a row of the specification's locked file, which keeps judging `purediff_ota`. Every leaf of the variant is drawn, ota_core_chop and chop_clock included, and every deck simulates their extracted netlists with the variant's top's own extracted capacitance on each net between them. The figures below come from the same run as the table above (`.ci/run` in a clean clone of e30876d), which ended `SIGNOFF PASS purediff_ota_chop` with its planted fault caught. The column "Schematic core" gives the figure of the clean-clone run of e958291, when ota_core_chop and chop_clock were schematics with estimated phase-line loads. "held" means chop held high (straight) or low (crossed).

| Row (own) | Limit | Worst | Where | Schematic core | Status |
|---|---|---|---|---|---|
| Differential DC gain, chop held | at least 60 dB | 68.5 dB | ff_hot, crossed, vicm 0.6 V | 68.5 dB | met |
| Unity-gain frequency, chop held | at least 15 MHz | 35.4 MHz | ss_hot, straight, vicm 1.2 V | 35.2 MHz | met |
| Differential phase margin, chop held | at least 60 deg | 77.2 deg | ff_cold, crossed, vicm 1.2 V | 76.2 deg | met |
| CMFB loop phase margin, chop held | at least 45 deg | 59.0 deg | ff_cold, straight, vicm 1.2 V | 59.0 deg | met |
| Input-referred noise at 100 kHz, chop held | at most 12 nV/rtHz | 8.94 nV/rtHz | ss_hot, crossed, vicm 1.2 V | 9.07 nV/rtHz | met |
| Noise at 100 kHz, typical (stretch) | at most 8 nV/rtHz | 7.42 nV/rtHz | tt | 7.54 nV/rtHz | met |
| Gain-of-two stage at 1 MS/s, chop toggling, worst pair average | at most 1% | 0.220% | ff_hot, vicm 0.6 V | 0.287% | met |
| Gain-of-two stage, whole variant extracted flat (own row, tt, ss_cold, ff_hot) | at most 1% | 0.220% | ff_hot, vicm 0.6 V | | met |
| Residual offset, mean of the two held states, one sigma of 30 samples | at most 20 uV | 7.35 uV | tt | 5.64 uV | met |
| Offset in one held state, one sigma of the same samples | reported | 0.53 mV | tt | 1.04 mV | reported |
| Static suppression of a 1 mV error at the pair, the sinks, the top sources | at least 40 dB | 103.7, 96.7, 89.2 dB | ff_hot | 120.1, 100.5, 105.8 dB | met |
| Estimated chopped noise at 1 kHz over the noise at 100 kHz | at most 10% | 0.54% | ss_cold | 0.52% | met |
| Overlap of the NMOS and of the PMOS phase lines at a chop edge | at least 1 ns | 3.43, 3.55 ns | ff_cold | 2.97, 3.03 ns | met |
| Phase lines settled after a chop edge | at most 50 ns | 11.9 ns | ss_hot | 9.5 ns | met |
| Supply current at 3.3 V, chop toggling at 1 MS/s | at most 1.1 mA | 0.552 mA | tt | 0.552 mA | met |
| Supply current with en low, chop toggling at 1 MS/s, with the simulator's shunts | at most 15 nA | 6.17 nA | ff_hot | | met with the simulator's shunts, failing at ss_hot without them |
| Crossed-state phase margin, ota_core_chop extracted alone (own row, tt, ss_cold, ff_hot) | at least 73.2 deg | 77.4 deg | ff_hot, vicm 1.2 V | 76.3 deg | met |
| NMOS phase overlap, chop_clock extracted alone (own row, tt, ss_cold, ff_hot) | at least 1 ns | 4.93 ns | tt, vicm 0.6 V | | met |

Drawing ota_core_chop and chop_clock moved these figures:

- The phase margin rose by about 1 deg and the gain-of-two stage's error fell from 0.287 to 0.220%. The kit's schematic devices carry `pre_layout=1`, an overlap allowance for wiring that is larger than the drawn core's own wiring, so the drawn summing nodes hold about 0.2 pF less than the schematic's (noise gain 4.05 to 4.13 against 4.26 to 4.35, "Layout of ota_core_chop").
- The phase lines now carry the drawn clock's wiring and the top's extracted share (22 to 26 fF a line) where the schematic had 40 fF, and the overlaps grew by about 0.5 ns and the settling by 2.5 ns, all far from their limits.
- The static suppression's worst fell to 103.7, 96.7 and 89.2 dB, all at ff_hot (residuals of 6.6, 10.4 and 6.8 nV for static errors of 1012, 709 and 195 uV), from 120.1, 100.5 and 105.8 dB on the schematic core. At tt it reads as on the schematic (120.1, 117.0 and 106.0 dB). Every group stays 49 dB or more over its limit, and we did not look further into the cause.
- The held-state offset fell from 1.04 to 0.53 mV and the residual rose from 5.64 to 7.35 uV. As for the base macro, the extracted netlist has a device a finger, so the 30 mismatch samples are other samples.
- The new standby case reads 2.17 to 6.17 nA with chop toggling (bias_gen now holds the PMOS bias lines at avdd with en low). Before chop_clock was gated by en, the same case drew 2.09 uA at tt.

The residual offset and the static suppression are DC operating points in each held state, since a transient at the simulator's tolerance cannot resolve microvolts. The chopped noise at 1 kHz is an estimate from .noise in the two held states (ngspice has no periodic noise analysis): the flicker part passes the pair average as sin²(πfT), plus the worst group's static residual, and the cascodes' flicker, outside the choppers, passes whole. At tt it gives 7.58 nV/rtHz at 1 kHz against 54.2 nV/rtHz with chop held. `make records` streams the chopped stage for 2048 samples at tt with seeded flicker noise injected inside the choppers. On a748c6d, with the shared leaves on their schematics, chopping took that noise from 87.2 to 3.82 nV/rtHz at 1 kHz, referred to the stage's input (its white floor there is 19.8 nV/rtHz). With the leaves drawn the streamed runs take longer: on dbb4b3a both stopped at their 45-minute limit, and on e30876d, with every leaf of the variant drawn and a limit of 120 minutes, the held run finished and the chopped run stopped at the limit, so that record stays open in `signoff/pending`. The tone record ran on e30876d, and the pair averages' gain followed |cos(πfT)| within 0.169% up to 70 kHz ("Records made outside CI"). Its plot was not redrawn, because the plot step draws both records and the streamed one left no samples.

The planted fault of the variant crosses one pair of CH2's wires, so that CH2 no longer crosses and the crossed state's gain is inverted. It is caught by row pm, whose margin reads -102 deg in that state. The variant was also run once at the six crossings with `make crossings` (ac in both held states, chop_suppression and chop_pga), and every row was met ("Crossing runs").

### Model and records

The Verilog-A model, `model/purediff_ota.va`, is compiled by OpenVAF and read by ngspice through OSDI. It holds a tanh-limited transconductance, an output resistance and capacitance on each side, a second pole, a common-mode loop to vocm, white and flicker input noise and the supply current. The bench `model` fits its card at every corner from transistor runs of the whole macro with every leaf extracted (open loop with 2 pF and 4 pF a side, .noise, a large differential step), then runs the same decks on the model. Gain, UGF, phase margin and slew agree by construction at the fitted load, so model_ugf checks the fit and the compiled model together. "Verilog-A model" in `doc/` gives the equations, the fit and the figures of each corner.

The planted OTA fault draws the NMOS folding cascodes at the sinks' 4 um length. In the `make test` run on ac78aef the fitted second pole fell from about 300 MHz to 71 to 81 MHz. In the clean-clone run of e958291, with every leaf drawn, model_pm failed at ff_cold (56.5 deg) and ff_hot (58.4 deg), so the fault was caught. The other planted circuit fault straps the start-up injector's gate to the ng track beside sense, in the layout and the schematic, and startup_release read 3.9 to 22.1% against 0.1% at the five corners in a scratch run ("Injector fault stopped on a time step at ss_cold").

`make records` makes the long records outside CI, and writes "Records made outside CI" in `doc/` from what they left. On commit 97a216e, with every leaf drawn and bias_gen's standby pull-ups in, the production trim over 100 mismatch samples at each of tt, ss, ff, sf and fs (27 C) gave a worst error of 1.47% with no refused reading, as on dbb4b3a (1.56% on ef9fcd7 with the reference on its schematics). The gain-of-two stage's DC transfer over +-0.5 V on the model left a residual below 1 uV, and the model's noise spectrum lies within 0.2% of the transistors' from 1 kHz to 1 MHz and 7.4% below them at 1 Hz.

### Layout

purediff-ota is a hard macro of 318.2 x 319.2 um (101,560 um2), and the chopped variant one of 326.2 x 356.8 um (116,400 um2). Each leaf is drawn by a KLayout script of its own from the kit's PCells, with every wire drawn by the script. ota_core_chop's script reuses ota_core's and draws only what differs. The top, `layout/purediff_ota.py`, places the leaves' GDS and wires them on tracks written in the script, and with `--chopped` draws the variant's top from the same code, with ota_core_chop in place of ota_core and chop_clock under cmfb_amp. `make layout` builds the GDS of every cell and of both tops, Magic's LEF abstract of each top (`build/lef/purediff_ota.lef` and `build/lef/purediff_ota_chop.lef`, with `lef write -hide`) and their LVS netlists, none of them committed. The note "Layout of the macro" gives the floorplans, the wiring and the pins, and one note a leaf gives its floorplan, matching and ports.

| Cell | Size (um) | Matching |
|---|---|---|
| ota_core | 118.0 x 97.0 | input pair in one row A B B A A B B A with a dummy at each end, halves mirrored |
| cmfb_amp | 105.2 x 211.6 | pair, sinks and the two sense strings mirrored about the centre line |
| bias_ref | 113.0 x 114.2 | M1 in the middle of the four M2 units with a dummy at each end, the mirror units on pg in one common-centroid row |
| ref_amp | 46.0 x 95.0 | pair as a common-centroid quad of half-width units |
| trim_ladder | 223.4 x 27.3 | 31 equal Ru strips in one row with a dummy at each end, each bit's switch under its segment |
| bias_gen | 110.7 x 35.3 | every copy of iref from one 6.9/4 um unit in one row with dummies |
| ota_core_chop | 118.0 x 128.6 | ota_core's rows, CH1 in one row S1 S4 S3 S2, CH2 and CH3 mirrored against the cascodes' sources, the phase lines between the pair's units |
| chop_clock | 83.3 x 50.5 | the four phase lines' runs of equal length, its own substrate ties and supply pins |
| purediff_ota | 318.2 x 319.2 | the reference in the corner farthest from the outputs, inside its own substrate ring |
| purediff_ota_chop | 326.2 x 356.8 | the base floorplan, the clock under cmfb_amp, away from inp and inn |

Every leaf has its own configuration of kind analog (`signoff/CELL.toml`) with tt, ss_cold and ff_hot and one row on that block alone. The tops have `signoff/purediff_ota_macro.toml` and `signoff/purediff_ota_chop_macro.toml`, each with the gain-of-two stage's error on the whole extracted macro (chopped, for the variant) and signoff's lef check. Each passes the kit's DRC with zero errors and LVS with a match. The project's own check of the abstracts (`benches/lef_access.py`) finds every port with a pin on the boundary, no pin under an obstruction of its layer, and avdd and avss marked as power and ground, in both. Three planted layout faults are caught by LVS: one crossed gate of the core's common-centroid pair, the n4 tap of the ladder drawn two strips early, and one CH1 switch of the chopped core with its gate on the other phase line. The plots are made by `make plots` from the built GDS.

| purediff_ota | purediff_ota_chop |
|---|---|
| ![purediff-ota layout](doc/purediff_ota_layout.png) | ![purediff-ota chopped variant layout](doc/purediff_ota_chop_layout.png) |

| ota_core | cmfb_amp |
|---|---|
| ![ota_core layout](doc/ota_core_layout.png) | ![cmfb_amp layout](doc/cmfb_amp_layout.png) |

### Crossings

Each block's shortest testbench was run once outside CI at six crossings of the specification's ranges (slow and cold, fast and hot at 2.7 V, slow transistors with fast passives and the reverse, sf and fs) with `make crossings`, with every leaf extracted, and the chopped variant's ac (both held states), chop_suppression and chop_pga with it. On commit e30876d, the first with the variant drawn, both runs ended SIGNOFF FAIL, and "Crossing runs" in `doc/` holds their tables as generated:

- The start-up deck stopped at ss_cold on a time step at en_slow, as it did in the clean-clone run of that commit. c769d1e mends it at the sign-off corners (note "Start-up deck on a time step at en_slow"), and the crossings were not run again after it.
- With ota_core_chop and chop_clock extracted, two ac runs of the variant at fs (crossed at vicm 1.2 V, straight at 0.6 V) and its chop_suppression at sf found no DC operating point. Every run at the five sign-off corners converged.
- Because signoff writes no value of a row when any of its runs gave none, the tables show those rows empty at every crossing ("values_csv_failed_row" in `signoff/pending`). Of the rows with values, every one was met: the base macro's gain, UGF, both margins, function, reference loop margin and trim, and the variant's chopped gain-of-two stage (0.278% worst, at ss_bcs) and its phase lines (5.55 ns of overlap or more).

The two open crossing items stand in `signoff/pending`. The crossing run of 0ba3222, before the variant was drawn, met every row of both at every crossing.

### Run times

The whole of `.ci/run` took 2,497 s (42 minutes) of wall time on 8 cores in a clean clone of commit af030eb, with an empty HOME, while `make chop_records` ran the chopped variant's records on two more cores of the same machine, and it ended SIGNOFF PASS in every configuration, with every planted fault caught. It ran `make sim` (the gain-of-two stage at tt, with the layout it needs), the Tcl and Python tests, the layout scripts, both LEFs and the model's compilation, the eight leaves' configurations (DRC, LVS, extraction, one row each and the three layout faults), the chopped variant's 137 bench runs with the rerun of its fault, the two tops' configurations with each macro extracted whole, and the macro's 192 bench runs with the reruns of its two planted circuit faults. The run of c769d1e took 2,570 s. The clean-clone run of e958291, before the variant was drawn, took 1,743 s: every deck of the variant now carries its two drawn leaves, the variant has the standby case, and the base macro's standby deck now runs to 1 ms. The startup testbench's 1.05 ms transient of three macros is the longest run. The time of one run of each bench at tt, on a loaded core, is printed by `tclsh scripts/deck_times.tcl` (the macro) and `tclsh scripts/deck_times.tcl purediff_ota_chop` (the variant) after a whole run.

The macro:

| Bench | Runs | One run at tt (s) |
|---|---|---|
| abstract | 5 | 0.0 |
| ac | 10 | 8.8 |
| cmfb | 10 | 14.4 |
| cmstep | 10 | 27.3 |
| model | 5 | 104.0 |
| noise | 11 | 59.0 |
| offset | 35 | 5.0 |
| pga | 11 | 33.8 |
| psrr | 35 | 13.3 |
| refloop | 5 | 5.2 |
| rules | 5 | 11.2 |
| standby | 5 | 52.6 |
| startup | 5 | 354.9 |
| supply | 5 | 9.7 |
| threshold | 5 | 22.2 |
| trim | 30 | 11.3 |
| all | 192 | |

The chopped variant:

| Bench | Runs | One run at tt (s) |
|---|---|---|
| abstract | 5 | 0.1 |
| ac | 20 | 15.7 |
| chop_noise | 5 | 93.6 |
| chop_offset | 35 | 15.9 |
| chop_pga | 10 | 76.4 |
| chop_standby | 5 | 89.6 |
| chop_suppression | 5 | 62.2 |
| cmfb | 20 | 23.2 |
| noise | 22 | 71.3 |
| rules | 5 | 8.4 |
| supply | 5 | 48.3 |
| all | 137 | |

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the macro as a switched-capacitor gain-of-two stage at the typical corner and prints its table |
| `make layout` | builds the GDS of the eight leaves and of both tops under build/gds, the tops' LEF abstracts (build/lef/purediff_ota.lef and purediff_ota_chop.lef, by Magic) and their LVS netlists (build/lvs) |
| `make test` | runs the project's own tests (Tcl and Python), builds the layout, then `signoff run` on every configuration in `signoff/` (the eight leaves, the chopped variant and the two tops, then the macro), and prints the open items in `signoff/pending` |
| `make model` | compiles the Verilog-A model into build/model/purediff_ota.osdi |
| `make plots` | redraws the layout plots of both tops, ota_core and cmfb_amp in `doc/` from the built GDS |
| `make datasheet VALUES=... CHOP_VALUES=... COMMIT=...` | regenerates doc/datasheet.md from the template doc/datasheet.in.md and the spec/values.csv of one run of the macro and one of the chopped variant |
| `make curves` | runs the datasheet's curve configuration and the trim-code sweep (outside CI) and redraws the datasheet's curves |
| `make records` | makes the long records outside CI (trim over 500 mismatch samples, the model's linearity and noise spectrum, the chopped variant's streamed noise and pair-average gain) and regenerates "Records made outside CI" in `doc/` |
| `make crossings` | runs the crossing configuration (outside CI, about 4 minutes on 2 cores) and regenerates "Crossing runs" in `doc/` |

CI runs `.ci/run`, which installs Tcl, make and patch, checks that the EDA Python has the klayout module (and installs it from PyPI if not), checks for ngspice, OpenVAF, Magic and signoff, then runs `make sim` on its clean checkout, as a new user would, and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. It runs the benches at every corner and judges each row of the specification, and for a drawn cell runs the kit's KLayout DRC, Magic extraction and netgen LVS. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every bench, with the kit's PSP models through OSDI |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2`, with its KLayout PCell library SG13_dev |
| Python with the klayout module (`$PYTHON_EXE`) | the layout scripts, the own layout-rule measurement, the check of the LEF abstract and their tests, the layout plots, the top's wire loads and the crossing document |
| tclsh 8.6 with tcltest | the production trim procedure and its tester entry, the model fit, their tests, and the trim and model benches |
| OpenVAF | compiles the Verilog-A model, in `make model` and in the model bench |
| Magic 8.3 | writes the top's LEF abstract in `make layout`, with the kit's tech file |
| matplotlib | the records' and the datasheet's curves, installed from PyPI into build/plot_venv by `make records` and `make curves`, outside CI |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file per block, `purediff_ota.spice`, which wires them and holds the top's extracted wire loads between blocks (written by `scripts/wire_loads.py`), and `purediff_ota_chop.spice`, the chopped variant's top with `ota_core_chop` and `chop_clock` and its own extracted wire loads |
| `layout/` | one KLayout script per drawn cell and one for both tops, `drawing.py` with the kit's set-up and the drawing primitives that they share, and `abstract.tcl`, Magic's LEF recipe |
| `benches/` | ngspice decks, the trim and model command benches, `chop_groups.tcl`, which hands the variant's suppression and noise decks the core's device groups found by connection, the own layout-rule measurement and the check of the LEF abstract |
| `model/` | the Verilog-A model and its fitting code (Tcl) |
| `trim/` | the production trim procedure (Tcl), with its tester entry `tclsh trim/purediff_trim.tcl READING` |
| `signoff/` | the sign-off configurations, the locked limits of the specification and the open items |
| `crossings/` | the crossing configuration, kept out of `signoff/` so that CI does not run it |
| `records/` | the records' configurations and decks, run by `make records` |
| `datasheet/` | the configuration and decks of the datasheet's curves, run by `make curves` |
| `tests/` | tests of the trim procedure, the model fit, the layout-rule measurement, the LEF check, the records' figures and the document filler, their cases (`tests/cases/`, written for the tests) and fixtures (`tests/fixtures/`, output of earlier runs), and the planted faults |
| `scripts/` | the layout plots (`layout_plot.py`), the one filler (`fill_doc.py`) that makes the datasheet, the crossings note and the records note from their hand-written templates in `doc/`, `records.py`, which reads the records' tables and figures out of their runs, writes the chopped variant's stimuli and spectra and draws the records' plots and the datasheet's curves, and runs made outside CI: the reference's supply sweep and trim-exponent fit (`reference_runs.tcl`), the model's record runs (`model_runs.py`), and the deck-time table (`deck_times.tcl`) |
| `doc/` | the datasheet and its template, the design review, notes on the reference, the noise attempt, the layouts, the model, the records, the crossings and the settling, and the design failures met on the way |
