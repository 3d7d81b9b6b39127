purediff-ota common-mode feedback loop gain and phase margin

.include ../cells/purediff_ota.spice

* MACRO WITH THE CMFB LOOP OPENED AT CMC
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest cmc_amp cmc_core purediff_ota_split

.include cmfb_loop.inc

.end
