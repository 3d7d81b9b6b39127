.subckt purediff_ota_chop avdd avss inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest chop
xmacro avdd avss inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest chop cmc cmc
+ purediff_ota_chop_split
.ends purediff_ota_chop

* COMMON-MODE LOOP BROUGHT OUT
* As in purediff_ota_split, the cmfb testbench opens the loop between cmc_amp and cmc_core.
.subckt purediff_ota_chop_split avdd avss inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0
+ itest chop cmc_amp cmc_core

* REFERENCE
xref avdd avss en da db pg ng rs iref itest bias_ref
xregulator avdd avss da db pg ng ref_amp
xladder rs avss trim4 trim3 trim2 trim1 trim0 trim_ladder

* AMPLIFIER
xbias avdd avss en iref vbp vbpc vbnc vbn vbcm bias_gen
xcore avdd avss inp inn outp outn vbp vbpc vbnc vbn cmc_core straight_n cross_n straight_p cross_p
+ ota_core_chop
xcmfb avdd avss outp outn vocm cmc_amp vbcm cmfb_amp

* CHOPPER PHASES
xclock avdd avss en chop straight_n cross_n straight_p cross_p chop_clock

* WIRE LOADS
* The macro's estimates, with the four phase lines added along the core.
xwire_iref iref avss cparasitic c=40f
xwire_vbp vbp avss cparasitic c=60f
xwire_vbpc vbpc avss cparasitic c=60f
xwire_vbnc vbnc avss cparasitic c=60f
xwire_vbn vbn avss cparasitic c=60f
xwire_vbcm vbcm avss cparasitic c=30f
xwire_cmc_amp cmc_amp avss cparasitic c=15f
xwire_cmc_core cmc_core avss cparasitic c=15f
xwire_outp outp avss cparasitic c=50f
xwire_outn outn avss cparasitic c=50f
xwire_inp inp avss cparasitic c=20f
xwire_inn inn avss cparasitic c=20f
xwire_itest itest avss cparasitic c=80f
xwire_chop chop avss cparasitic c=20f
xwire_straight_n straight_n avss cparasitic c=40f
xwire_cross_n cross_n avss cparasitic c=40f
xwire_straight_p straight_p avss cparasitic c=40f
xwire_cross_p cross_p avss cparasitic c=40f
.ends purediff_ota_chop_split
