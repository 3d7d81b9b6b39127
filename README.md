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

RESULTS_TABLE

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
| `doc/` | the design review, the notes on the reference and the design failures met on the way |
