Input noise of the first cut
============================

The first cut gave 10.35 nV/rtHz at 100 kHz at tt and 12.27 at ss_hot with an ideal
reference current, over the 12 nV/rtHz limit. The noise testbench split it as 43% input
pair, 46% NMOS sinks and 11% top sources. The sinks were 34/3 um a half, 204 um2 a side.

Referred to the input, the flicker of a sink goes as its current over L squared and does not
depend on its overdrive, so only length helps at a fixed current. The sinks went to 45/4 um
a half (360 um2 a side) and the pair to 300/0.8 um (240 um2). The noise fell to 9.12
nV/rtHz at tt, 10.82 at ss_hot and 10.39 at ff_hot in the noise testbench, run with a stand-in that
feeds iref from a 10 uA PMOS copy in place of the reference cells.

The margin at ss_hot is small once the real reference current falls with the high-resistance
corner, and it must be checked again on the whole macro.
