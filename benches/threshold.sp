Switching thresholds of en and trim4, reference blocks in DC
.param vdd=3.3
.csparam supply={vdd}

* SUPPLY AND STATIC PINS
* Code 16 when trim4 is high, code 0 when it is low.
vsupply avdd 0 {vdd}
ven en 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* REFERENCE WITH ITS REAL LOAD, ITEST HELD AS ON THE TESTER
xref avdd 0 en da db pg ng rs iref itest bias_ref
xamp avdd 0 da db pg ng ref_amp
xladder rs 0 trim4 trim3 trim2 trim1 trim0 trim_ladder
xbias avdd 0 en iref vbp vbpc vbnc vbn vbcm bias_gen
xwire iref 0 cparasitic c=40f
vitest itest 0 1.0

.control
* Every analysis opens a plot of its own, so the figures are carried between them in
* control variables.
op
let iref_on = i(vitest)
if iref_on < 5e-6
  echo "threshold check failed: reference not running with en high"
  quit 1
end
let iref_on_ua = iref_on*1e6
set iref_on_ua = "$&iref_on_ua"

* EN, FALLING THEN RISING
* Each crossing is read against the midpoint of the current at the two ends of its sweep.
dc ven $&supply 0 -0.005
let high = i(vitest)[0]
let low = i(vitest)[length(i(vitest))-1]
let middle = (high + low)/2
let off_na = low*1e9
set middle = "$&middle"
set en_off_na = "$&off_na"
meas dc crossing when i(vitest)=$middle fall=1
set en_fall = "$&crossing"
dc ven 0 $&supply 0.005
meas dc crossing when i(vitest)=$middle rise=1
set en_rise = "$&crossing"

* TRIM4 WITH THE OTHER BITS LOW
dc vtrim4 0 $&supply 0.005
let low = i(vitest)[0]
let high = i(vitest)[length(i(vitest))-1]
let middle = (high + low)/2
let step_pct = 100*(high/low - 1)
set middle = "$&middle"
set code_step_pct = "$&step_pct"
meas dc crossing when i(vitest)=$middle rise=1
set trim_rise = "$&crossing"
dc vtrim4 $&supply 0 -0.005
meas dc crossing when i(vitest)=$middle fall=1
set trim_fall = "$&crossing"

* FIGURES
* The higher of the two edges is given, since a pin driven above it is sure to be read high.
let en_threshold_v = max($en_rise, $en_fall)
let trim_threshold_v = max($trim_rise, $trim_fall)
let en_hysteresis_mv = abs($en_rise - $en_fall)*1000
let trim_hysteresis_mv = abs($trim_rise - $trim_fall)*1000
let en_threshold_pct = 100*en_threshold_v/$&supply
echo "iref_on_ua = $iref_on_ua"
echo "en_off_na = $en_off_na"
echo "code_16_over_0_pct = $code_step_pct"
echo "en_threshold_v = $&en_threshold_v"
echo "en_threshold_pct = $&en_threshold_pct"
echo "en_hysteresis_mv = $&en_hysteresis_mv"
echo "trim_threshold_v = $&trim_threshold_v"
echo "trim_hysteresis_mv = $&trim_hysteresis_mv"
.endc
.end
