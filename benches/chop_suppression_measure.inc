.control
* THRESHOLD SHIFTS
* Each group in turn takes delvto = 1 mV on the PSP instances of its devices, a shift of the
* flat-band voltage that raises |Vth| of either type. It equals a source in series with the
* gate (positive for PMOS, negative for NMOS) to within 2%, which scales a group's static error
* and residual alike.
set error_shift = 1m
setplot const
let group_vos = vector(8)*0
let group_vicm_err = vector(4)*0

* REFERENCE
unset error_devices
.include chop_offset_read.inc
let group_vos[0] = vos_state[0]
let group_vos[1] = vos_state[1]
let group_vicm_err[0] = vecmax(vicm_err_state)

* INPUT PAIR
set error_devices = ( $pair_a_devices )
.include chop_offset_read.inc
let group_vos[2] = vos_state[0]
let group_vos[3] = vos_state[1]
let group_vicm_err[1] = vecmax(vicm_err_state)

* SINKS OF ONE SIDE
set error_devices = ( $sink_a_devices )
.include chop_offset_read.inc
let group_vos[4] = vos_state[0]
let group_vos[5] = vos_state[1]
let group_vicm_err[2] = vecmax(vicm_err_state)

* TOP SOURCE
set error_devices = ( $top_a_devices )
.include chop_offset_read.inc
let group_vos[6] = vos_state[0]
let group_vos[7] = vos_state[1]
let group_vicm_err[3] = vecmax(vicm_err_state)
unset error_devices

* SUPPRESSION
* The static error is half the difference of the two states' shifts and the residual is their
* mean. A residual under 1 nV is taken as 1 nV, so that an exact cancellation gives a finite
* figure (120 dB for a 1 mV static error). 1 nV is far under any physical residual that
* matters here and above the operating point's numerical noise (under 0.01 nV at tt), so a
* group that cancels exactly reads the floor.
setplot const
let residual_floor = 1e-9
let group_static = vector(3)*0
let group_residual = vector(3)*0
let group_db = vector(3)*0
let worst_ratio = 0
foreach group 1 2 3
  let shift_straight = group_vos[2*$group] - group_vos[0]
  let shift_crossed = group_vos[2*$group + 1] - group_vos[1]
  let static = (shift_straight - shift_crossed)/2
  let residual = (shift_straight + shift_crossed)/2
  let floored = abs(residual)
  if floored < residual_floor
    let floored = residual_floor
  end
  let index = $group - 1
  let group_static[$&index] = static
  let group_residual[$&index] = residual
  let group_db[$&index] = db(abs(static)/floored)
  if abs(static) < 10u
    echo "threshold shift check failed: group $group moved the offset by less than 10 uV"
    quit 1
  end
  if floored/abs(static) > worst_ratio
    let worst_ratio = floored/abs(static)
  end
end
.endc
