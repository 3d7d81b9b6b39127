purediff-ota input-referred noise at 100 kHz

.include ../cells/purediff_ota.spice
.include open_loop.inc
.include noise_measure.inc

.end
