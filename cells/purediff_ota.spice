.subckt purediff_ota avdd avss inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest
xmacro avdd avss inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest cmc cmc purediff_ota_split
.ends purediff_ota

* COMMON-MODE LOOP BROUGHT OUT
* The cmfb bench opens the loop between cmc_amp and cmc_core. Every other bench joins them
* through purediff_ota above, so the wiring and wire loads are written only here.
.subckt purediff_ota_split avdd avss inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest
+ cmc_amp cmc_core

* REFERENCE
xref avdd avss en da db pg ng rs iref itest bias_ref
xregulator avdd avss da db pg ng ref_amp
xladder rs avss trim4 trim3 trim2 trim1 trim0 trim_ladder

* AMPLIFIER
xbias avdd avss iref vbp vbpc vbnc vbn vbcm bias_gen
xcore avdd avss inp inn outp outn vbp vbpc vbnc vbn cmc_core ota_core
xcmfb avdd avss outp outn vocm cmc_amp vbcm cmfb_amp

* WIRE LOADS
* Estimates for a floorplan of about 250 x 200 um with the reference in one corner.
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
.ends purediff_ota_split
