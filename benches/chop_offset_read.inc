* OFFSET IN EACH STATIC CHOP STATE
* Index 0 is the straight state (chop high) and index 1 the crossed one (chop low). Each
* state is parsed again with its own chop parameter, so that the phase lines' starting guesses
* follow it, and a run keeps its mismatch draw across the reset. A reset also drops every
* alter, so the threshold shifts listed in error_devices are applied after it.
setplot const
let vos_state = vector(2)*0
let vicm_err_state = vector(2)*0
foreach level 1 0
  alterparam chop = $level
  reset

  * The offset loop's 1 F opens it for the small-signal analyses only. A DC solution does not
  * see it, but when Newton fails ngspice falls back to a 10 us transient, which a 1 F loop
  * cannot settle. At 1 pF the fallback settles to the same DC balance, which offset_read.inc
  * checks.
  alter clow = 1p
  if $?error_devices
    foreach device $error_devices
      alter n.xdut.xmacro.xcore.$device delvto = $error_shift
    end
  end
  op
  .include offset_read.inc
  let index = 1 - $level
  let vos_state[$&index] = vos_mv/1000
  let vicm_err_state[$&index] = vicm_err_mv
end
