purediff-ota chopped variant, input-referred noise at 100 kHz in one chop state

.include ../cells/purediff_ota_chop.spice
.include chop_open_loop.inc
.include noise_measure.inc

.end
