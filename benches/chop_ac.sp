purediff-ota chopped variant, open-loop gain, unity-gain frequency and phase margin in one chop state

.include ../cells/purediff_ota_chop.spice
.include chop_open_loop.inc
.include ac_measure.inc

.end
