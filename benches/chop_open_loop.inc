.include open_loop_drive.inc

* CHOPPER HELD STATIC
* chop = 1 holds the straight state and chop = 0 the crossed one.
.param chop=1
vchop chop 0 {chop*vdd}

* DEVICE UNDER TEST
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest chop purediff_ota_chop

.include open_loop_load.inc
