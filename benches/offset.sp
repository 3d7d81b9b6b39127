purediff-ota untrimmed input offset of one mismatch sample

.include ../cells/purediff_ota.spice
.include open_loop.inc

.control
op
.include offset_read.inc
echo "vicm_seen = $&vicm_seen"
echo "vicm_err_mv = $&vicm_err_mv"
echo "cm_err_mv = $&cm_err_mv"
echo "vos_mv = $&vos_mv"
.endc

.end
