# Test sheet

| Row | Min | Typ | Max | Unit | Limit |
|---|---|---|---|---|---|
| gain | 61.2 | 67 | 70.5 | dB | at least 60 dB |
| threshold | 1.33 | 1.64 | 1.81 | V | reported |
| current | 7.30 | 9.70 | 13.2 | uA | reported |

Awaited: not measured, not measured. Not measured in the run, as the pending list gives it: `awaited`, `awaited_later` (the bench of this row is not built). Run 0000000, ota_core extracted from layout, and bias_ref and ref_amp from schematic.
