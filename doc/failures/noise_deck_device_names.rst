Noise deck on the extracted bias_gen
====================================

Once bias_gen was drawn, we ran the noise testbench with its extracted netlist, in a scratch
copy of the models configuration that gives bias_gen its layout key. Every run at tt stopped
with 98 ngspice errors, the first being

::

    Error: RHS "100*onoise_n.xdut.xmacro.xbias.xm1_nsg13_hv_nmos^2/total" invalid

and the rows noise, noise_tt and vicm_noise were not measured.

Cause
-----

The deck listed the contributors in bias_gen by instance name (``xbias.xm1`` to
``xbias.xm13`` and ``xbias.xr1``). Magic names the devices of an extracted cell ``X0``,
``X1`` and so on, a finger each, in an order that moves with every change to the layout, so
none of the names existed. The core and the CMFB amplifier had already been dropped from the
list for the same reason.

Fix
---

The deck now reaches bias_gen through its nets, which extraction keeps, and no longer through
its devices. For each bias line (vbp, vbpc, vbnc, vbn and vbcm) it measures the noise on the
line and the transfer from the line to the differential output, found with a test current
into the line and the input source at zero. The line's share is that noise times the transfer,
squared, against the total output noise. The deck still prints the three largest shares
(now of lines, named in the log), their sum as ``noise_bias_pct`` and the rest as
``noise_rest_pct``. Two things differ from the old figure:

- the noise on a line includes what reaches it from outside bias_gen, chiefly the reference
  current's own noise,
- the lines are summed as if they were uncorrelated, although the noise of XM1 and of iref
  reaches all of them.

On the schematic at tt the old deck gave 7.4e-9 % for bias_gen with xm6, xm5 and xm3 on top,
and the new one 5.6e-8 % with vbnc, vbpc and vbp on top, which are the lines those devices
drive. vn_nv is the same to the last printed digit (7.3149 nV/rtHz at vicm 0.9 V). The test
currents carry no DC and no AC outside their own measurement, and they come after every other
element of the deck, so the operating point is untouched and the macro keeps its element order
(note "Element order of the shared open-loop drive").

These figures come from ``signoff sim CONFIG noise --corner tt`` on commit c63a9e5 with
uncommitted changes, with the models configuration (bias_gen schematic) and with its scratch
copy (bias_gen extracted), where the new deck gave 7.3149 nV/rtHz at vicm 0.9 V and the same
three lines on top. The chopped variant's noise deck, which shares the include, also ran at
tt (7.535 to 7.565 nV/rtHz over both chop states). The deck was not run with mismatch samples.
