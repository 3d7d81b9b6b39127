* DEVICE UNDER TEST
* Written ahead of the drive, so that the mismatch draws fall on the devices in the same
* order as when the drive was written out in every deck.
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest purediff_ota

.include open_loop_drive.inc
