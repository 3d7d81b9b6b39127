purediff-ota chopped variant, estimated input noise at 1 kHz in chopped use

.include ../cells/purediff_ota_chop.spice
.include chop_open_loop.inc
.include chop_phases.inc
.include chop_suppression_measure.inc

* ngspice has no periodic noise analysis, so the chopped figure is an estimate from .noise in
* each static state. The flicker part at 1 kHz, S(1 kHz) - S(100 kHz), passes the controller's
* pair average as sin^2(pi f T) at T = 1 us, and the worst group's static residual over its
* static error, r, lets r^2 of it through as well. The four cascodes sit outside the choppers,
* so their own flicker part, C(1 kHz) - C(100 kHz), passes whole:
* S_chop(1 kHz) = S(100 kHz) + (S(1 kHz) - S(100 kHz) - F)*(sin^2(pi f T) + r^2) + F,
* with F = C(1 kHz) - C(100 kHz).
.control
* NOISE IN EACH STATIC CHOP STATE
* Index 0 is the straight state and index 1 the crossed one.
setplot const
let density_1k = vector(2)*0
let density_100k = vector(2)*0
let cascode_1k = vector(2)*0
let cascode_100k = vector(2)*0
foreach level 1 0
  alterparam chop = $level
  reset
  op
  .include offset_read.inc
  let vod = abs(v(outp) - v(outn))
  if vod > 0.05
    echo "operating point check failed: differential output out of range"
    quit 1
  end
  noise v(outp,outn) vid dec 1 1k 100k 1
  setplot previous
  if abs(frequency[0]/1k - 1) > 1e-6 | abs(frequency[2]/100k - 1) > 1e-6
    echo "noise check failed: spectrum not at 1 kHz and 100 kHz"
    quit 1
  end
  let index = 1 - $level
  let density_1k[$&index] = inoise_spectrum[0]
  let density_100k[$&index] = inoise_spectrum[2]

  * Cascodes, referred to the input by the total's own gain.
  let gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let cascodes = 0*onoise_spectrum
  foreach device $cascode_devices
    let cascodes = cascodes + onoise_n.xdut.xmacro.xcore.$device^2/gain_squared
  end
  let cascode_1k[$&index] = cascodes[0]
  let cascode_100k[$&index] = cascodes[2]
end

* CHOPPED ESTIMATE
let frequency_hz = 1k
let interval_s = 1u
let passed = sin(pi*frequency_hz*interval_s)^2 + worst_ratio^2
let excess_state = vector(2)*0
let chopped_state = vector(2)*0
foreach index 0 1
  let white = density_100k[$index]^2
  let unchopped = cascode_1k[$index] - cascode_100k[$index]
  let chopped = white + (density_1k[$index]^2 - white - unchopped)*passed + unchopped
  let chopped_state[$index] = sqrt(chopped)
  let excess_state[$index] = 100*(sqrt(chopped/white) - 1)
end
let worse = 0
if excess_state[1] > excess_state[0]
  let worse = 1
end

* FIGURES
let vn_1k_nv = vecmax(density_1k)*1e9
let vn_100k_nv = vecmax(density_100k)*1e9
let chopped_1k_nv = chopped_state[$&worse]*1e9
let excess_pct = excess_state[$&worse]
let residual_ratio = worst_ratio
let cascode_1k_nv = sqrt(cascode_1k[$&worse])*1e9
echo "residual_ratio = $&residual_ratio"
echo "cascode_1k_nv = $&cascode_1k_nv"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "chopped_1k_nv = $&chopped_1k_nv"
echo "excess_pct = $&excess_pct"
.endc

.end
