bias_gen reference node with an ideal current source
====================================================

In the offset testbench at tt, mismatch sample 17 stopped at the operating point check with
both outputs at 3.297 V. The iref node had been solved at -483 V and vbnc at 0.19 V.

The reference diode of bias_gen is cascoded, so iref has no DC path while vbnc is low. The
development stand-in for bias_ref fed iref from an ideal 10 uA source, which has no
compliance limit, and the solver settled on that state. A real PMOS copy pulls iref towards
avdd instead, which turns on the copies of iref and raises vbnc.

The stand-in now feeds iref from a PMOS mirror, as bias_ref does, and all 30 mismatch samples
of the offset testbench at tt pass the check. The cascode
lines of bias_gen were also moved onto uncascoded copies of iref (see the CMFB balance
note), so nothing in the chain that raises vbnc depends on a cascode being on.
