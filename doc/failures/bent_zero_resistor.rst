Bent zero resistor against its schematic length
===============================================

The first drawn bias_ref bent the zero resistor xrz into 14 legs with the kit's rppd PCell
(w = 0.5 um, l = 27.895 um, b = 13, ps = 0.18 um), while the schematic still gave it as one
straight strip of l = 400 um. ``signoff extract signoff/bias_ref.toml bias_ref`` refused the
match::

    xrz is rppd W=0.5 L=400 in the schematic and W=0.5 L=405.87 in the layout

Cause
-----

The PCell's l is the length of one leg, and the model computes the effective length as
(b + 1) l plus a term for each bend, about 0.73 um here. The LVS deck measures the drawn
body including the bends and reports it as L, which matches neither the schematic's 400 um
nor what the model would make of 405.87 um.

Fix
---

The schematic now gives xrz the PCell's own l, b and ps. The extracted netlist then carries
the same four values, and the model's effective length is 14 x 27.895 + 13 x 0.727 = 400.0 um,
so R stays at about 208 kOhm. ``signoff sim signoff/purediff_ota.toml refloop --schematic``
on commit c63a9e5 with uncommitted changes (this one and ref_amp's pair in two fingers) gave
69.65 degrees at tt, against 69.68 before either change, and ``signoff extract`` matched.
