purediff-ota open-loop differential gain, unity-gain frequency and phase margin

.include ../cells/purediff_ota.spice
.include open_loop.inc
.include ac_measure.inc

.end
