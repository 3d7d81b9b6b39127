# purediff-ota

purediff-ota is a low-noise fully differential folded-cascode OTA for IHP SG13G2, built from sg13_hv devices, rppd resistors and cap_cmim capacitors for a 2.7 to 3.6 V supply over -40 to 85 C. It drives the switched-capacitor ADC input and the programmable-gain stage of a mixed-signal microcontroller. The macro owns its bias. A beta-multiplier reference, whose branch drains are held equal by a small differential amplifier, sets every gm through one rppd resistor, and a 5-bit ladder trims that resistor in production.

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

## Results

Every figure below is the worst over the five corners of the specification (tt, ss_cold, ss_hot, ff_cold and ff_hot, with input common modes of 0.6 and 1.2 V where a row asks for them), with 2 pF on each output. All come from the schematic netlists, with estimated wire loads. None comes from an extracted layout or from the model, neither of which exists yet. They were made by `.ci/run` (`make test`, which runs `signoff run signoff/purediff_ota.toml`) in a clean clone of commit 6406e69, and `build/signoff/purediff_ota/spec/table.md` holds the same table after such a run.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Differential DC gain | at least 60 dB | 70.9 dB | ff_hot, vicm 0.6 V | met, schematic |
| Unity-gain frequency | at least 15 MHz | 41.3 MHz | ss_hot, vicm 0.6 V | met, schematic |
| Differential phase margin | at least 60 deg | 76.1 deg | ff_cold, vicm 0.6 V | met, schematic |
| CMFB loop phase margin | at least 45 deg | 72.5 deg | ff_cold, vicm 1.2 V | met, schematic |
| Input-referred noise at 100 kHz | at most 12 nV/rtHz | 10.8 nV/rtHz | ss_hot, vicm 0.6 V | met, schematic |
| Noise at 100 kHz, typical (stretch) | at most 8 nV/rtHz | 9.19 nV/rtHz | tt | missed, schematic |
| Differential PSRR at 100 kHz (stretch, 6 mismatch samples a corner) | at least 50 dB | 79.7 dB | ss_hot, sample 1 | met, schematic |
| Gain-of-two stage error, typical | at most 0.5% | 0.205% | tt | met, schematic |
| Gain-of-two stage error | at most 1% | 0.248% | ff_hot, vicm 0.6 V | met, schematic |
| Supply current at 3.3 V | at most 1.1 mA | 0.366 mA | tt | met, schematic |
| Reference settling after power-up or enable | at most 20 us | 5.58 us | ss_hot | met, schematic |
| Injector current once settled | at most 0.1% | 2.2e-6 % | ff_hot | met, schematic |
| Reference loop phase margin | at least 45 deg | 64.2 deg | ff_hot | met, schematic |
| Reference current after trim (10 mismatch samples at tt, ss_hot and ff_cold, 27 C) | at most 3% | 1.33% | ss_hot, sample 7 | met, schematic |
| Model against transistors, UGF | at most 10% | | | not measured, the model is not built |
| Untrimmed input offset, one sigma of 30 samples | reported | 0.81 mV | tt | schematic |

The gain-of-two stage is the macro at work. It powers up from 0 V with its own reference and CMFB at trim code 16, then takes steps of +0.5 V and -0.5 V differential through 2 pF sampling capacitors into 1 pF feedback capacitors, so each output reaches both ends of 1.35 V +- 0.5 V. The error is read 500 ns after each step against twice the step. At tt each output reached 0.851 and 1.854 V (`make sim`).

Each deck that biases the input pair also prints the pair's gate common mode, and the project's own rows hold it within 10 mV of vicm. The open items, including everything that is not built yet, are listed in `signoff/pending`.

### Run times

The same run made 153 bench runs in 80 s of wall time on 8 cores, including the planted fault's rerun of the startup bench. The time of one run of each bench at tt, on a loaded core, is printed by `tclsh scripts/deck_times.tcl` after a whole run.

| Bench | Runs | One run at tt (s) |
|---|---|---|
| ac | 10 | 1.7 |
| cmfb | 10 | 2.3 |
| noise | 11 | 1.3 |
| offset | 35 | 0.7 |
| pga | 11 | 5.3 |
| psrr | 35 | 1.7 |
| refloop | 5 | 1.1 |
| startup | 5 | 25.8 |
| supply | 1 | 2.1 |
| trim | 30 | 2.1 |

## Use

| Command | What it does |
|---|---|
| `make sim` | runs the macro as a switched-capacitor gain-of-two stage at the typical corner and prints its table |
| `make test` | runs the project's own tests, then `signoff run signoff/purediff_ota.toml`, and prints the open items in `signoff/pending` |

CI runs `.ci/run`, which installs Tcl and make and calls `make test`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. It runs the benches at every corner and judges each row of the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | every bench, with the kit's PSP models through OSDI |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |
| tclsh 8.6 with tcltest | the production trim procedure, its tests and the trim bench |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE file per block, and `purediff_ota.spice`, which wires them and holds the estimated wire loads |
| `benches/` | ngspice decks and the trim command bench |
| `trim/` | the production trim procedure (Tcl) |
| `signoff/` | the sign-off configuration, the locked limits of the specification and the open items |
| `tests/` | tests of the trim procedure, their cases, and the planted faults |
| `scripts/` | runs made outside CI: the reference's supply sweep and trim-exponent fit, and the deck-time table |
| `doc/` | the design review, the notes on the reference and the design failures met on the way |
