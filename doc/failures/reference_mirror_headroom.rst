Mirror drain voltage below target
=================================

The first operating point at tt put the PMOS mirror drains at 2.75 V, 0.55 V under avdd,
against a 0.5 V overdrive on the mirror devices. The mirror was barely in saturation and
would have left it at the hot corners, where overdrives grow.

The diode that sets vpc (1/5 um at 2.5 uA) did not drop enough. We lengthened it to 8 um,
which lowers vpc to 1.50 V and puts the mirror drains 0.73 V under avdd at tt.
