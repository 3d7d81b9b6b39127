purediff-ota chopped variant, static suppression of threshold errors inside the choppers

.include ../cells/purediff_ota_chop.spice
.include chop_open_loop.inc
.include chop_phases.inc
.include chop_suppression_measure.inc

.control
* OPERATING POINT
let vicm_err_mv = vecmax(group_vicm_err)
echo "vicm_err_mv = $&vicm_err_mv"

* STATIC ERROR AND RESIDUAL OF EACH GROUP
let pair_static_uv = group_static[0]*1e6
let pair_residual_nv = group_residual[0]*1e9
let sink_static_uv = group_static[1]*1e6
let sink_residual_nv = group_residual[1]*1e9
let top_static_uv = group_static[2]*1e6
let top_residual_nv = group_residual[2]*1e9
echo "pair_static_uv = $&pair_static_uv"
echo "pair_residual_nv = $&pair_residual_nv"
echo "sink_static_uv = $&sink_static_uv"
echo "sink_residual_nv = $&sink_residual_nv"
echo "top_static_uv = $&top_static_uv"
echo "top_residual_nv = $&top_residual_nv"

* SUPPRESSION
let pair_db = group_db[0]
let sink_db = group_db[1]
let top_db = group_db[2]
echo "pair_db = $&pair_db"
echo "sink_db = $&sink_db"
echo "top_db = $&top_db"
.endc

.end
