purediff-ota chopped variant, common-mode feedback loop gain and phase margin in one chop state

.include ../cells/purediff_ota_chop.spice

* CHOPPER HELD STATIC
* chop = 1 holds the straight state and chop = 0 the crossed one.
.param chop=1
vchop chop 0 {chop*vdd}

* MACRO WITH THE CMFB LOOP OPENED AT CMC
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest chop cmc_amp cmc_core purediff_ota_chop_split

.include cmfb_loop.inc

.end
