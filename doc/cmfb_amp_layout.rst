Layout of cmfb_amp
==================

cmfb_amp is drawn by ``layout/cmfb_amp.py``, a KLayout script that places the kit's PCells
(library SG13_dev) and draws every wire itself. ``make layout`` writes
``build/gds/cmfb_amp.gds``, which is built and never committed. The cell is about
105 x 212 um (22,263 um2).

Floorplan
---------

The cell is mirror-symmetric about its vertical centre line, from the bottom up:

- The two NMOS diodes (XM5 on dump, XM6 on cmc) sit in one ptap ring on avss. Their drains
  lie under the drains of the pair, so dump and cmc run straight up on Metal2.
- The input pair (XM2 on sense, XM3 on vocm) is mirrored about the centre line in its own
  NWell, tied to ctail by an ntap ring, since the pair's bulk is its source.
- The tail source XM1 and the cmc source XM4 are mirrored on either side of the pair, each in
  its own NWell with an ntap ring on avdd. avdd joins the two rings on Metal3, and vbcm joins
  the two gates on Metal3 above them.
- The two sense strings are mirrored above the amplifier. Each is four rppd of ten 100 um legs
  (b = 9), joined in series by Metal1 straps at the bottom. The outer ends take the outputs
  and the inner ends meet at the centre line.
- The two 49 x 49 um bypass capacitors sit on top. Their bottom plates (Metal5) take outp and
  outn through tabs at the outer edges, and their top plates (TopMetal1) are joined across the
  centre and taken down on Metal2 to the sense node and the gate of XM2.

Every NMOS lies within 9 um of its ptap ring (LU.b allows 20 um). The NWells on avdd and on
ctail are 2.5 um apart, against 1.8 um for wells on different nets.

Ports
-----

Every port is a Metal4 pin that runs from its net's wiring out to the cell's edge, where the
top connects, and is labelled over its whole length. The outputs leave at the top under the
bypass capacitor whose bottom plate they are, and the rest leave at the left edge, which faces
the core. Positions are in the cell's coordinates, with x = 0 on the centre line.

========= ======= ====================================================================
Port      Edge    Pin
========= ======= ====================================================================
outp      top     from the via stack of the left output line, x = -36.9 um
outn      top     from the via stack of the right output line, x = +36.9 um
avss      left    3 um wide, three via stacks on the left side of the ptap ring, y = 9 um
avdd      left    3 um wide, from the left end of the Metal3 avdd rail, y = 22 um
cmc       left    from the cmc line, y = 25.8 um
vocm      left    from the line to the gate of XM3, y = 45.9 um
vbcm      left    from the left end of the Metal3 vbcm rail, y = 51.4 um
========= ======= ====================================================================

Checks
------

``signoff run signoff/cmfb_amp.toml -j 3`` on commit 1046afd passed DRC with zero errors,
LVS with a match, and the cell's own row cmfb_pm at tt, ss_cold and ff_hot (70.9 to 73.9
degrees, worst at ff_hot with vicm 1.2 V). Density and antenna rules were not run, as the
kit's deck runs density only on finished tiles.

In ``signoff/purediff_ota.toml`` the cell has its layout key, so every row simulates it as
extracted while the other blocks stay schematic. On commit 1046afd we ran
``signoff sim signoff/purediff_ota.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3``
for the benches below:

============= ======================== ================== ========
Row           Limit                    Worst              Where
============= ======================== ================== ========
cmfb_pm       at least 45 deg          69.9 deg           ff_cold
cm_settle     at most 10 %             6.82 %             ff_cold
gain          at least 60 dB           65.08 dB           ss_hot
ugf           at least 15 MHz          22.31 MHz          ss_hot
pm            at least 60 deg          82.5 deg           ff_cold
============= ======================== ================== ========

On commit 7810117, which has the same layout, noise gave at most 10.82 nV/rtHz (ss_hot)
and the gain-of-two stage at most 0.306 % (ff_hot), with 0.256 % at tt. The psrr
row was run at every corner (six samples each) and offset at tt (0.81 mV, one sigma of 30
samples). One psrr sample (ss_cold, sample 5) gave no figure, because its DC operating point
failed with the extracted cell, as described below.

Extraction
----------

The extracted netlist holds the 16 devices of the schematic, with each two-finger transistor
as two devices (21 in all), and 97 wire capacitances. The sense node carries 22 fF to avss, against the
10 fF that the schematic estimated. Magic keeps the body of each rppd as a net of its own,
with about 68 fF to avss, coupled to the resistor's ends by about 1 fF, and tied to ground by
1e15 Ohm. These eight nets make the DC matrix close to singular. The cmstep deck therefore
starts from a supply ramp, and the psrr deck's operating point failed once, as noted above.
A 1e12 Ohm shunt on every node (``rshunt=1e12`` in the ngspice options) cured the psrr sample
in a scratch copy and gave the schematic's 81.7 dB there.
