# purediff-ota datasheet

purediff-ota is a low-noise, fully differential folded-cascode OTA macro for IHP SG13G2. It is built from sg13_hv devices, rppd resistors and cap_cmim capacitors only, and runs from one 2.7 to 3.6 V analog supply. The macro is meant for the switched-capacitor ADC input and the programmable-gain stage of the microcontroller, with 2 pF on each output.

The macro owns its bias. A beta-multiplier reference, whose branch drains are held equal by a small differential amplifier, sets every gm through one rppd resistor. A 5-bit ladder trims that resistor in production, and a 1:1 copy of the reference current is brought out on itest for the tester. The output common mode is held at vocm by a resistive-sense CMFB loop. The macro has no clocked logic, and every static input is driven at avdd level.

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

## Pins

The subcircuit is `purediff_ota` in `cells/purediff_ota.spice`, with its ports in the order below.

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 2.7 to 3.6 V | analog supply, the only one |
| avss | supply | 0 V | ground |
| inp, inn | input | common mode 0.6 to 1.2 V | gates of the PMOS input pair, no DC current |
| outp, outn | output | vocm ± 0.5 V each | differential output, 2 pF on each |
| vocm | input | 1.35 V | output common-mode reference, a gate with no DC current |
| en | input, static | avss or avdd | high runs the macro, low stops the reference and holds the PMOS bias lines at avdd |
| trim4 to trim0 | input, static | avss or avdd | binary trim code of the reference resistor, trim4 the most significant |
| itest | output | held at 0.5 to 1.5 V | sources a 1:1 copy of the reference current for the trim, and is left open in use |

A higher code means a lower resistance and a higher current, about 2% a code. Code 16 (trim4 high, the rest low) is the nominal resistor and the code at which the tester reads itest.

## Hard macro

The macro is delivered as a GDS and a LEF abstract, both built from the project's scripts (`make layout` writes `build/gds/purediff_ota.gds` and `build/lef/purediff_ota.lef`). It is 318.2 x 319.2 um, CLASS BLOCK, with its origin at the lower left corner. Every block is drawn from the kit's device cells, and the macro uses Metal1 to Metal5, TopMetal1 (in the cap_cmim capacitors and the supply via stacks) and TopMetal2. Every pin reaches the boundary, and the abstract obstructs each used layer with the pins cut out.

| Pin | Layer | Edge | Centre from the lower left corner (um) | Width (um) |
|---|---|---|---|---|
| avdd | TopMetal2 | top | strap across the full width | 4.5 |
| avss | TopMetal2 | bottom | strap across the full width | 4.5 |
| inp | Metal4 | top | x = 115.0 | 0.6 |
| inn | Metal4 | top | x = 133.0 | 0.6 |
| vocm | Metal4 | top | x = 194.0 | 0.6 |
| outp | Metal4 | top | x = 226.7 | 0.6 |
| outn | Metal4 | top | x = 300.5 | 0.6 |
| en | Metal4 | bottom | x = 27.0 | 0.6 |
| itest | Metal4 | bottom | x = 34.0 | 0.6 |
| trim4, trim3, trim2, trim1, trim0 | Metal4 | bottom | x = 73.5, 117.7, 161.8, 205.9, 250.1 | 0.6 |

The reference sits in the lower left corner inside its own substrate ring, and the outputs leave at the upper right, away from it. The wiring and the floorplan are described in "Layout of the macro" in `doc/`.

![purediff-ota layout](purediff_ota_layout.png)

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply avdd | 2.7 | 3.3 | 3.6 | V |
| Junction temperature | -40 | 27 | 85 | C |
| Input common mode | 0.6 | | 1.2 | V |
| vocm | | 1.35 | | V |
| Swing of each output about vocm | | | ± 0.5 | V |
| Load on each output | | 2 | | pF |
| en, trim4 to trim0, high | avdd | | | |
| en, trim4 to trim0, low | | | avss | |

The static inputs are meant to be driven rail to rail by the chip's always-on register. Their switching thresholds are given below for reference only.

## How the figures were made

Every figure in the tables below was simulated by `make test` at the specification's five corners, on commit {{commit}}, and the file named at the top of this sheet holds them all. The corners are tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C), ss_hot (2.7 V, 85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), with slow transistors paired with high resistance and capacitance. Rows marked with an input common mode ran at 0.6 and 1.2 V. Min and Max are the extremes over every corner, input common mode and mismatch sample of the row. Typ is the tt figure, or the mean of the tt figures where tt ran more than once (both input common modes, or several mismatch samples).

The Source column says what was simulated:

- extracted: the whole macro, with each of its six leaves from the netlist extracted from its layout (capacitance only), wired as in the top's schematic with the top's own extracted capacitance on each net between them,
- extracted reference: the reference, the trim ladder and bias_gen alone, from their extracted netlists,
- model: the Verilog-A model of the amplifier, fitted at each corner from the transistors.

The run simulated {{netlists}}. The Source column below is taken from the netlists of the run. The Row column names the row of the sign-off configuration (`signoff/purediff_ota.toml` and the specification's locked limits) and its testbench, so each figure can be found in the run's `spec/values.csv`.

## Electrical characteristics

### Amplifier

2 pF on each output, vocm 1.35 V, trim code 16.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Row (testbench) |
|---|---|---|---|---|---|---|---|---|
| Differential DC gain | open loop, at 10 Hz | {{min gain}} | {{typ gain}} | {{max gain}} | {{unit gain}} | {{limit gain}} | extracted | gain (ac) |
| Unity-gain frequency | open loop | {{min ugf}} | {{typ ugf}} | {{max ugf}} | {{unit ugf}} | {{limit ugf}} | extracted | ugf (ac) |
| Differential phase margin | open loop | {{min pm}} | {{typ pm}} | {{max pm}} | {{unit pm}} | {{limit pm}} | extracted | pm (ac) |
| Input-referred noise | 100 kHz | {{min noise}} | {{typ noise}} | {{max noise}} | {{unit noise}} | {{limit noise}} | extracted | noise (noise) |
| Input-referred noise, typical | 100 kHz, tt | | {{typ noise_tt}} | | {{unit noise_tt}} | {{limit noise_tt}}, stretch | extracted | noise_tt (noise) |
| Differential PSRR | 100 kHz, 6 mismatch samples a corner | {{min psrr}} | {{typ psrr}} | {{max psrr}} | {{unit psrr}} | {{limit psrr}}, stretch | extracted | psrr (psrr) |
| Input offset, untrimmed, one sigma | 30 mismatch samples at tt | | {{typ offset}} | | {{unit offset}} | {{limit offset}} | extracted | offset (offset) |
| Slew rate, smaller of rising and falling | transistors, on the model bench | {{min model_transistor_slew}} | {{typ model_transistor_slew}} | {{max model_transistor_slew}} | V/us | reported | extracted | model_transistor_slew (model) |

The offset is not trimmed. The production trim sets the reference current only.

### Gain-of-two stage

The macro runs as the switched-capacitor stage that it serves: 2 pF sampling capacitors, 1 pF feedback capacitors and 2 pF of ADC load on each output, all cap_cmim, with reset switches built from the kit's hv devices. It powers up from 0 V with its own reference and CMFB at code 16, then takes a differential step of +0.5 V and, after a second reset, one of -0.5 V, so each output reaches both ends of vocm ± 0.5 V. The error is the differential output against twice the input step, the worse of the two steps, and holds gain error, slewing, settling and charge injection together.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Row (testbench) |
|---|---|---|---|---|---|---|---|---|
| Output error | 200 ns after each step | {{min function_200ns}} | {{typ function_200ns}} | {{max function_200ns}} | {{unit function_200ns}} | {{limit function_200ns}} | extracted | function_200ns (pga) |
| Output error | 500 ns after each step | {{min function}} | {{typ function}} | {{max function}} | {{unit function}} | {{limit function}} | extracted | function (pga) |
| Output error, typical | 500 ns after each step, tt, vicm 0.9 V | | {{typ function_tt}} | | {{unit function_tt}} | {{limit function_tt}} | extracted | function_tt (pga) |
| Output error | 1 us after each step | {{min function_1us}} | {{typ function_1us}} | {{max function_1us}} | {{unit function_1us}} | {{limit function_1us}} | extracted | function_1us (pga) |
| Lowest output level | outp, +0.5 V step | {{min swing_low}} | {{typ swing_low}} | {{max swing_low}} | {{unit swing_low}} | {{limit swing_low}} | extracted | swing_low (pga) |
| Highest output level | outp, -0.5 V step | {{min swing_high}} | {{typ swing_high}} | {{max swing_high}} | {{unit swing_high}} | {{limit swing_high}} | extracted | swing_high (pga) |

The error barely falls after 500 ns, because what remains is the static error of the stage, set by the open-loop gain and the feedback factor ("Settling of the gain-of-two stage").

### Output common mode

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Row (testbench) |
|---|---|---|---|---|---|---|---|---|
| CMFB loop phase margin | loop broken at cmc | {{min cmfb_pm}} | {{typ cmfb_pm}} | {{max cmfb_pm}} | {{unit cmfb_pm}} | {{limit cmfb_pm}} | extracted | cmfb_pm (cmfb) |
| Common-mode settling, 1 us after a step | 1 uA step into each output, share of the final shift still to go | {{min cm_settle}} | {{typ cm_settle}} | {{max cm_settle}} | {{unit cm_settle}} | {{limit cm_settle}}, own row | extracted | cm_settle (cmstep) |
| Final common-mode shift | same step | {{min cm_step_shift}} | {{typ cm_step_shift}} | {{max cm_step_shift}} | {{unit cm_step_shift}} | {{limit cm_step_shift}} | extracted | cm_step_shift (cmstep) |
| Peak common-mode shift | same step | {{min cm_step_peak}} | {{typ cm_step_peak}} | {{max cm_step_peak}} | {{unit cm_step_peak}} | {{limit cm_step_peak}} | extracted | cm_step_peak (cmstep) |
| Overshoot of the peak over the final shift | same step, same place | {{min cm_step_peak over cm_step_shift}} | {{typ cm_step_peak over cm_step_shift}} | {{max cm_step_peak over cm_step_shift}} | % | reported | extracted | cm_step_peak over cm_step_shift (cmstep) |
| Output common mode against vocm, one sigma | 30 mismatch samples at tt | | {{typ cm_error}} | | {{unit cm_error}} | {{limit cm_error}} | extracted | cm_error (offset) |

### Supply

itest open, outputs idle at vocm.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Row (testbench) |
|---|---|---|---|---|---|---|---|---|
| Supply current, en high | 3.3 V, tt | | {{typ supply_current}} | | {{unit supply_current}} | {{limit supply_current}} | extracted | supply_current (supply) |
| Supply current, en high | each corner's supply | {{min supply_current_corners}} | {{typ supply_current_corners}} | {{max supply_current_corners}} | {{unit supply_current_corners}} | {{limit supply_current_corners}} | extracted | supply_current_corners (supply) |
| Supply current, en low | each corner's supply, 0.9 to 1 ms after power-up, with the simulator's shunts, not settled | {{min standby_current}} | {{typ standby_current}} | {{max standby_current}} | {{unit standby_current}} | {{limit standby_current}} | extracted | standby_current (standby) |

The current with en low is the average over 0.9 to 1 ms of a run that ramps the supply with en held low. bias_gen holds vbp, vbpc and vbcm at avdd while en is low, so every PMOS source of the macro is off. The reading is not settled, and it depends on the simulator's shunt resistors (rshunt of 1e12 Ohm from every node to ground, set by the sign-off options), which hold bias_gen's iref line near avss. Without them that line floats up with en low and XM3 conducts from the pull-up on vbpc, so the settled standby current is well above this row at the hot corners, and this row is no bound on it. The reading includes the shunts' own current.

### Reference, enable and trim

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Row (testbench) |
|---|---|---|---|---|---|---|---|---|
| Reference settling to 1% | after a supply ramp of 10 us or 1 ms, or the first rise of en after power-up | {{min startup_time}} | {{typ startup_time}} | {{max startup_time}} | {{unit startup_time}} | {{limit startup_time}} | extracted | startup_time (startup) |
| Start-up injector current once settled | share of the reference current | {{min startup_release}} | {{typ startup_release}} | {{max startup_release}} | {{unit startup_release}} | {{limit startup_release}} | extracted | startup_release (startup) |
| Reference loop phase margin | | {{min ref_loop_pm}} | {{typ ref_loop_pm}} | {{max ref_loop_pm}} | {{unit ref_loop_pm}} | {{limit ref_loop_pm}} | extracted reference | ref_loop_pm (refloop) |
| en switching threshold | DC, reference current halfway between off and on, higher of the two sweep directions | {{min en_threshold}} | {{typ en_threshold}} | {{max en_threshold}} | {{unit en_threshold}} | {{limit en_threshold}} | extracted reference | en_threshold (threshold) |
| en switching threshold, share of avdd | same | {{min en_threshold_share}} | {{typ en_threshold_share}} | {{max en_threshold_share}} | {{unit en_threshold_share}} | {{limit en_threshold_share}} | extracted reference | en_threshold_share (threshold) |
| trim4 switching threshold | DC, current halfway between codes 0 and 16, higher of the two sweep directions | {{min trim_threshold}} | {{typ trim_threshold}} | {{max trim_threshold}} | {{unit trim_threshold}} | {{limit trim_threshold}} | extracted reference | trim_threshold (threshold) |
| itest at code 16 | 3.3 V, 27 C, itest at 1.0 V, 10 mismatch samples at tt, ss_hot and ff_cold | {{min trim_reading}} | {{typ trim_reading}} | {{max trim_reading}} | {{unit trim_reading}} | {{limit trim_reading}} | extracted reference | trim_reading (trim) |
| Code chosen by the trim | same | {{min trim_code}} | {{typ trim_code}} | {{max trim_code}} | | {{limit trim_code}} | extracted reference | trim_code (trim) |
| Reference current after trim, error against 10 uA | same samples, worst of 2.7, 3.3 and 3.6 V | {{min trim}} | {{typ trim}} | {{max trim}} | {{unit trim}} | {{limit trim}} | extracted reference | trim (trim) |

After en has been low with the supply up, the reference settles more slowly than this row.

The en threshold follows avdd, because a single inverter on avdd sees the pin. With en below it the reference is off. The trim4 threshold is where its switch, whose gate the pin drives directly, becomes conductive enough to short its segment. The other trim pins drive identical switches.

### Verilog-A model

The model has a differential gain, two poles, tanh-limited slew and white and flicker input noise. It is fitted at each corner from transistor runs of the macro with every leaf extracted.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Row (testbench) |
|---|---|---|---|---|---|---|---|---|
| Unity-gain frequency against the transistors | open loop, error | {{min model_ugf}} | {{typ model_ugf}} | {{max model_ugf}} | % | at most 10 % | model | model_ugf (model) |
| Phase margin | open loop | {{min model_pm}} | {{typ model_pm}} | {{max model_pm}} | deg | at least 60 deg, own row | model | model_pm (model) |
| Differential DC gain | open loop | {{min model_gain}} | {{typ model_gain}} | {{max model_gain}} | dB | reported | model | model_gain (model) |
| Unity-gain frequency | open loop | {{min model_ugf_mhz}} | {{typ model_ugf_mhz}} | {{max model_ugf_mhz}} | MHz | reported | model | model_ugf_mhz (model) |
| Input-referred noise | 100 kHz | {{min model_noise}} | {{typ model_noise}} | {{max model_noise}} | nV/rtHz | reported | model | model_noise (model) |
| Slew rate, smaller of rising and falling | | {{min model_slew}} | {{typ model_slew}} | {{max model_slew}} | V/us | reported | model | model_slew (model) |

## Chopped variant

`purediff_ota_chop` in `cells/purediff_ota_chop.spice` is the same macro with three choppers in its core and one more pin, chop. It keeps the reference, the trim, bias_gen and cmfb_amp of `purediff_ota`. The input chopper crosses inp and inn onto the pair's gates, the folding chopper crosses the folding currents into the NMOS cascodes, and the top chopper crosses the top sources into the PMOS cascodes. The offset and flicker noise of the input pair, the NMOS sinks and the top sources are then moved to the chop rate, and the ADC's controller removes them by averaging each pair of samples. The cascodes, the CMFB amplifier and the reference stay outside the choppers. The variant is meant for conversions in the flicker region, at the cost of a band limited by the pair average.

### Pins

The ports are those of `purediff_ota`, in the same order, with chop added last.

| Pin | Direction | Level | Function |
|---|---|---|---|
| chop | input, clock | avss or avdd | chopper state: high is straight, low is crossed |

chop_clock inside the macro makes two phase pairs from chop, one for the NMOS switches and one for the PMOS switches. Both pairs make before they break, so at every edge both states conduct for a short overlap and no node of the core is left open. With en high the macro draws current from chop's edges only. With en low the phase lines rest in the crossed state whatever chop does, so a controller that keeps toggling chop in standby draws no current from the macro.

### Hard macro

The variant is delivered as its own GDS and LEF (`make layout` writes `build/gds/purediff_ota_chop.gds` and `build/lef/purediff_ota_chop.lef`), drawn by the same top script as `purediff_ota` with ota_core_chop in place of ota_core and chop_clock under cmfb_amp. It is 326.2 x 356.8 um, CLASS BLOCK, on the same layers. Its pins are those of `purediff_ota` on the same edges, shifted where the taller core and the four phase tracks of the middle channel move them, with chop added.

| Pin | Layer | Edge | Centre from the lower left corner (um) | Width (um) |
|---|---|---|---|---|
| avdd | TopMetal2 | top | strap across the full width | 4.5 |
| avss | TopMetal2 | bottom | strap across the full width | 4.5 |
| inp, inn | Metal4 | top | x = 115.0, 133.0 | 0.6 |
| vocm | Metal4 | top | x = 194.0 | 0.6 |
| outp, outn | Metal4 | top | x = 234.7, 308.5 | 0.6 |
| en, itest | Metal4 | bottom | x = 27.0, 34.0 | 0.6 |
| trim4, trim3, trim2, trim1, trim0 | Metal4 | bottom | x = 73.5, 117.7, 161.8, 205.9, 250.1 | 0.6 |
| chop | Metal4 | bottom | x = 224.0 | 0.6 |

![purediff-ota chopped variant layout](purediff_ota_chop_layout.png)

### Timing required of the controller

| Requirement | Value |
|---|---|
| Sample interval T | at most 1 us |
| chop | toggles once a sample, only while the stage is in reset |
| chop edge to the end of reset | at least 100 ns (the phase lines rest within {{max chop:phase_settle}} ns of an edge) |
| Each output | the sliding pair average y_k = (x_k + x_(k-1))/2 of two consecutive samples, one in each state |
| Signal band for 1% gain error | f at most 0.045/T, 45 kHz at T = 1 us |

Each sample holds twice the input step plus the amplifier's offset times the stage's noise gain, with a sign that follows the chop state. The pair average cancels that term and passes an error that stays the same over two samples as |sin(πfT)| of itself (−50 dB at 1 kHz for T = 1 us). It passes the signal as |cos(πfT)|, which stays within 1% of unity up to f = 0.045/T.

### Characteristics

The figures below come from `signoff run signoff/purediff_ota_chop.toml` in the same `make test` run, on commit {{commit chop}}, at the same five corners, with every leaf of the variant extracted ({{netlists chop}}). The amplifier rows ran with chop held high and held low, and Min and Max cover both states. The offset and suppression figures are DC operating points in each static state, since a transient at the simulator's tolerance cannot resolve microvolts. The flicker-region figure is an estimate from .noise, because ngspice has no periodic noise analysis.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Row (testbench) |
|---|---|---|---|---|---|---|---|---|
| Differential DC gain | open loop, each chop state | {{min chop:gain}} | {{typ chop:gain}} | {{max chop:gain}} | {{unit chop:gain}} | {{limit chop:gain}}, own row | extracted | gain (ac) |
| Unity-gain frequency | open loop, each chop state | {{min chop:ugf}} | {{typ chop:ugf}} | {{max chop:ugf}} | {{unit chop:ugf}} | {{limit chop:ugf}}, own row | extracted | ugf (ac) |
| Differential phase margin | open loop, each chop state | {{min chop:pm}} | {{typ chop:pm}} | {{max chop:pm}} | {{unit chop:pm}} | {{limit chop:pm}}, own row | extracted | pm (ac) |
| CMFB loop phase margin | each chop state | {{min chop:cmfb_pm}} | {{typ chop:cmfb_pm}} | {{max chop:cmfb_pm}} | {{unit chop:cmfb_pm}} | {{limit chop:cmfb_pm}}, own row | extracted | cmfb_pm (cmfb) |
| Input-referred noise | 100 kHz, each chop state | {{min chop:noise}} | {{typ chop:noise}} | {{max chop:noise}} | {{unit chop:noise}} | {{limit chop:noise}}, own row | extracted | noise (noise) |
| Input-referred noise, chop held | 1 kHz, worse state | {{min chop:noise_1k_static}} | {{typ chop:noise_1k_static}} | {{max chop:noise_1k_static}} | {{unit chop:noise_1k_static}} | reported | extracted | noise_1k_static (chop_noise) |
| Input-referred noise, chopped, estimate | 1 kHz, T = 1 us, pair average | {{min chop:noise_1k_chopped}} | {{typ chop:noise_1k_chopped}} | {{max chop:noise_1k_chopped}} | {{unit chop:noise_1k_chopped}} | reported | extracted | noise_1k_chopped (chop_noise) |
| Chopped noise at 1 kHz over the noise at 100 kHz | same estimate | {{min chop:flicker_region_noise}} | {{typ chop:flicker_region_noise}} | {{max chop:flicker_region_noise}} | {{unit chop:flicker_region_noise}} | {{limit chop:flicker_region_noise}}, own row | extracted | flicker_region_noise (chop_noise) |
| Input offset, chop held high, one sigma | 30 mismatch samples at tt | | {{typ chop:offset_straight}} | | {{unit chop:offset_straight}} | reported | extracted | offset_straight (chop_offset) |
| Input offset, chop held low, one sigma | same samples | | {{typ chop:offset_crossed}} | | {{unit chop:offset_crossed}} | reported | extracted | offset_crossed (chop_offset) |
| Residual offset, mean of the two states, one sigma | same samples | | {{typ chop:residual_offset}} | | {{unit chop:residual_offset}} | {{limit chop:residual_offset}}, own row | extracted | residual_offset (chop_offset) |
| Static suppression, input pair | 1 mV threshold shift on one device | {{min chop:suppression_pair}} | {{typ chop:suppression_pair}} | {{max chop:suppression_pair}} | {{unit chop:suppression_pair}} | {{limit chop:suppression_pair}}, own row | extracted | suppression_pair (chop_suppression) |
| Static suppression, NMOS sinks | 1 mV on both halves of one side | {{min chop:suppression_sink}} | {{typ chop:suppression_sink}} | {{max chop:suppression_sink}} | {{unit chop:suppression_sink}} | {{limit chop:suppression_sink}}, own row | extracted | suppression_sink (chop_suppression) |
| Static suppression, top sources | 1 mV on one device | {{min chop:suppression_top}} | {{typ chop:suppression_top}} | {{max chop:suppression_top}} | {{unit chop:suppression_top}} | {{limit chop:suppression_top}}, own row | extracted | suppression_top (chop_suppression) |
| Gain-of-two stage error, pair averaged | T = 1 us, ±0.5 V steps, worst pair | {{min chop:function}} | {{typ chop:function}} | {{max chop:function}} | {{unit chop:function}} | {{limit chop:function}}, own row | extracted | function (chop_pga) |
| Output left by the bench's reset, pair averaged | between reset opening and the step, largest pair | {{min chop:reset_charge}} | {{typ chop:reset_charge}} | {{max chop:reset_charge}} | {{unit chop:reset_charge}} | reported | extracted | reset_charge (chop_pga) |
| Overlap of the NMOS phase lines | both within 10% of avdd, smallest of the run | {{min chop:phase_overlap_n}} | {{typ chop:phase_overlap_n}} | {{max chop:phase_overlap_n}} | {{unit chop:phase_overlap_n}} | {{limit chop:phase_overlap_n}}, own row | extracted | phase_overlap_n (chop_pga) |
| Overlap of the PMOS phase lines | both within 10% of avss, smallest of the run | {{min chop:phase_overlap_p}} | {{typ chop:phase_overlap_p}} | {{max chop:phase_overlap_p}} | {{unit chop:phase_overlap_p}} | {{limit chop:phase_overlap_p}}, own row | extracted | phase_overlap_p (chop_pga) |
| Supply current | 3.3 V, tt, chop toggling at 1 MS/s | | {{typ chop:supply_current}} | | {{unit chop:supply_current}} | {{limit chop:supply_current}}, own row | extracted | supply_current (supply) |
| Supply current | each corner's supply, same | {{min chop:supply_current_corners}} | {{typ chop:supply_current_corners}} | {{max chop:supply_current_corners}} | {{unit chop:supply_current_corners}} | reported | extracted | supply_current_corners (supply) |
| Share of the chopper clock | toggling against held | {{min chop:clock_current}} | {{typ chop:clock_current}} | {{max chop:clock_current}} | {{unit chop:clock_current}} | reported | extracted | clock_current (supply) |
| Supply current, en low, chop toggling | each corner's supply, 30 to 50 us after power-up, with the simulator's shunts | {{min chop:standby_current}} | {{typ chop:standby_current}} | {{max chop:standby_current}} | {{unit chop:standby_current}} | {{limit chop:standby_current}}, own row; met with the simulator's shunts, failing at ss_hot without them | extracted | standby_current (chop_standby) |

The static suppression is the error that a 1 mV threshold shift of one group causes in each held state (half their difference), over the mean of the two. A residual under 1 nV is read as 1 nV, so a group that cancels exactly shows the deck's floor rather than a measured residual. The chopped noise estimate takes the flicker part of each held state's spectrum at 1 kHz, passes it as sin²(πfT) plus the worst group's squared residual, and adds the flicker of the four cascodes outside the choppers whole.

The reset term is what the stage holds between the opening of reset and the step. With no mismatch the bench's reset switches leave no differential charge (the first sample, after the long power-up reset, holds none). What the later samples hold is left over from the sample before, with its sign, and stays in the pair average. It is part of the stage's error above.

## Production trim

The trim sets the reference current, and with it every gm and bandwidth of the macro, to 10 uA. It is done once on the tester at 27 C:

1. Power the macro at 3.3 V with en high and the code at 16 (trim4 high, trim3 to trim0 low).
2. Hold itest at a voltage from 0.5 to 1.5 V (the figures above used 1.0 V) and read the current that it sources.
3. Run `tclsh trim/purediff_trim.tcl READING` with the reading and its unit as one argument, for example `tclsh trim/purediff_trim.tcl "9.87 uA"`. It prints the chosen code and nothing else.
4. Store the code in the always-on register that drives trim4 to trim0.

The procedure predicts the current at every code from the reading as I(16)·(R(16)/R(code))^α, with the ladder's drawn values and α = 1.70 fitted from the transistors, and returns the code whose prediction lies nearest 10 uA. A reading that is missing, garbled, in another unit or out of range, or that would need a code beyond 0 to 31, is refused with an error and no code is printed. The code is chosen at 3.3 V and holds at 2.7 and 3.6 V, which the row trim checks in the same simulator run.

## Curves

The curves are drawn by `make curves` (outside CI) from the configuration `datasheet/purediff_ota_curves.toml`, whose decks run the same netlists as sign-off (every leaf extracted), and from `tclsh scripts/reference_runs.tcl alpha` for the trim codes, which runs the reference's schematics in plain ngspice. The plots below were made by `make curves` on commit 5286a5d, and each names its commit in its lower right corner. The open-loop curves ran at an input common mode of 0.9 V, between the two of the table's rows.

Open-loop gain and phase at tt, ss_hot and ff_cold, vicm 0.9 V, 2 pF on each output:

![Open-loop gain and phase](open_loop_gain_phase.png)

Gain-of-two stage at tt, both steps:

![Gain-of-two step response](pga_step_response.png)

Reference start-up at tt from a 10 us supply ramp, code 16:

![Reference start-up](reference_startup.png)

Reference current at all 32 codes at tt, 3.3 V, 27 C (schematic reference), with the prediction of the trim procedure from code 16:

![Reference current against trim code](trim_codes.png)

Input-referred noise spectrum:

![Noise spectrum](noise_spectrum.png)

Chopped variant at tt, streamed at 1 MS/s by `make records` with seeded flicker noise injected inside the choppers, chop toggling and chop held, against the estimate of the row flicker_region_noise ("Records made outside CI" says what the record models and leaves out):

![Chopped variant, streamed noise](chop_stream_noise.png)

Gain of the pair averages against |cos(πfT)| at T = 1 us, from tones through the chopped stage at tt (`make records`):

![Chopped variant, pair-average gain](chop_pair_gain.png)

Layouts of the core and of the CMFB amplifier, from their GDS (`make plots`). The whole macro is shown under "Hard macro".

| ota_core (118 x 97 um) | cmfb_amp (105 x 212 um) |
|---|---|
| ![ota_core layout](ota_core_layout.png) | ![cmfb_amp layout](cmfb_amp_layout.png) |

## Not run or not yet measured

- {{not_measured}}
- The noise spectrum plot comes from a separate run and is not drawn by `make curves`.
- The chopped variant's streamed-noise plot is from the record on commit a748c6d, with the shared leaves on their schematics. Its reruns with the leaves drawn did not finish (the chopped run stopped at its 120-minute limit on e30876d), and it stands in `signoff/pending`.
- At the crossings of the specification's ranges (outside CI, on e30876d), two of the variant's open-loop runs at fs and its static suppression at sf found no DC operating point with its core drawn. Every run at the five corners of this sheet converged. This stands in `signoff/pending`.
- Every extraction holds capacitance only, so the resistance of the wiring is not in any figure. The trim ladder's switch paths were read once with Magic's resistance extraction ("Layout of trim_ladder"). The macro's density and antenna rules were not run.
- The offset and the output common-mode error were simulated with mismatch at tt only, 30 samples. PSRR ran 6 samples at every corner and the trim 10 samples at tt, ss_hot and ff_cold. Every other figure is without mismatch.
- The chopped variant's offset ran with mismatch at tt only, 30 samples. Its suppression, noise and gain-of-two figures are without mismatch, and its noise in chopped use is an estimate from .noise in the two held states, not a periodic noise analysis.
- The static inputs were checked for their DC thresholds only, en and trim4. trim3 to trim0 drive identical switches and were not swept, and no figure covers slow or noisy edges on any of them.
- The supply current with en high was read from an idle transient with the inputs at 0.9 V, not while the stage switches.
- Nothing here was measured on silicon.
