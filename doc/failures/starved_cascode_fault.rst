Planted fault with starved folding cascodes
===========================================

The first candidate for the planted OTA fault starved the NMOS folding cascodes by drawing
the top sources (XM12, XM13 of ota_core) narrower than 56 um, so that less current is left
for the cascodes. Run on the schematic at tt through the model bench, top sources of 36, 14,
8 and 5.6 um all made ngspice exit on the first transistor deck, so the bench stopped before
any fit. The logs at 36, 14 and 5.6 um show the operating point check; the one at 8 um was
not read. A crash is no catch, so none of them could serve.

The cascode current is the top source current, and the sinks must carry it together with
half of the tail. At 36 um (44 uA in each top source) the operating point had:

- the fixed sink halves at 123 uA and the CMFB halves at 56.8 uA, 180 uA a side with 136 uA
  from the pair;
- the CMFB pair's cmc side (XM3 of cmfb_amp) at 0.78 uA, nearly off, and its cmc diode at
  20.3 uA, which is the fixed share from XM4;
- both outputs at 1.06 V against a vocm of 1.35 V.

The CMFB halves cannot go below the current that the cmc diode's fixed share sets, so with
the top sources much below their drawn width the loop runs out of range and the outputs
fall. At 5.6 and 14 um they fell to 0.15 and 0.18 V.

The planted fault now gives the cascodes the sinks' 4 um length instead (see "Verilog-A model
of the amplifier"), which lowers the second pole and leaves the supply current at 0.550 mA
at tt.
