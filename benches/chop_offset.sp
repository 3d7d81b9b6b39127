purediff-ota chopped variant, input offset in each static chop state and the chopped residual

.include ../cells/purediff_ota_chop.spice
.include chop_open_loop.inc
.include chop_phases.inc

* Each state is a DC operating point, since a transient at reltol 1e-4 cannot resolve
* microvolts. Both are read in one run, so that they share the mismatch sample.
.control
.include chop_offset_read.inc

* OPERATING POINT
let vicm_err_mv = vicm_err_state[0]
if vicm_err_state[1] > vicm_err_mv
  let vicm_err_mv = vicm_err_state[1]
end
echo "vicm_err_mv = $&vicm_err_mv"

* OFFSETS
* The chopped residual is the mean of the two states' offsets.
let vos_straight_uv = vos_state[0]*1e6
let vos_crossed_uv = vos_state[1]*1e6
let vos_uv = (vos_straight_uv + vos_crossed_uv)/2
echo "vos_straight_uv = $&vos_straight_uv"
echo "vos_crossed_uv = $&vos_crossed_uv"
echo "vos_uv = $&vos_uv"
.endc

.end
