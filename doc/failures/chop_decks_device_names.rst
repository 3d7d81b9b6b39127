Variant decks on the extracted ota_core_chop
============================================

The first clean-clone run with ota_core_chop extracted (``.ci/run`` on 97a216e) ended
``SIGNOFF FAIL purediff_ota_chop``. chop_suppression and chop_noise stopped at every corner on

::

    Error: no such device or model name n.xdut.xmacro.xcore.xm2.nsg13_hv_pmos

so the rows suppression_pair, suppression_sink, suppression_top, vicm_suppression and
flicker_region_noise were not measured. The planted fault folding_chopper_uncrossed was not
caught either: pm gave no value in two of its runs instead of failing.

Cause
-----

Both decks name devices of the core: the suppression shifts the threshold of XM2, of XM4 and
XM5, and of XM12, and the noise estimate takes the output noise of the four cascodes, XM8 to
XM11. Magic names the devices of an extracted cell ``X0``, ``X1`` and so on, a finger each, so
none of these names exist (note "Noise deck on the extracted bias_gen"). Unlike the bias lines
there, the groups here are inside the core and have no net of their own to reach them by. The
record's sizing deck (``records/chop_noise_sizing.sp``) names the same devices.

The fault patched the schematic only. The simulated core is the extracted layout, which the
patch did not touch, so the fault run simulated a netlist that matched neither.

Fix
---

The three decks now run through ``benches/chop_groups.tcl``, a command testbench. It reads the
netlist that signoff gives for the run, schematic or extracted, finds each group in
ota_core_chop by its device type, gate nets and the two ends of its channel (the a side of the
pair is every PMOS with its gate on ga between folda and tail), and hands the deck the groups
as lists of device names before running it in the run's folder. A group with no device stops
the bench. The decks loop over those lists where they named devices. With the extracted core
at tt the suppression read 120.1, 117.0 and 106.0 dB and the chopped noise 0.47 % over the
white floor (``signoff sim signoff/purediff_ota_chop.toml chop_suppression --corner tt``, and
chop_noise, on 97a216e with uncommitted changes).

ngspice reads ``$device[gm]`` inside such a loop as an index into the list and drops
``[gm]``, so the sizing deck takes the brackets from a variable.

The fault now patches ``layout/ota_core_chop.py`` as well, so that each crossing switch of CH2
takes its own half's folding node, and it is rebuilt with ``make layout``. The patched layout
and schematic match in LVS (``signoff extract`` in a scratch copy).
