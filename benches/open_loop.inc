.include open_loop_drive.inc

* DEVICE UNDER TEST
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest purediff_ota

.include open_loop_load.inc
