Regulation loop of the reference, broken at pg by a Tian probe
.param vdd=3.3

* SUPPLY AND STATIC INPUTS
vsupply avdd 0 {vdd}
renable avdd en 1k
rtrim avdd trim4 1k

* REFERENCE
* The probe sits between ref_amp's output (pg_amp) and the PMOS gates of bias_ref (pg).
* The reference current is read in vrs, between bias_ref's rs and the ladder, because the
* names of bias_ref's devices do not survive extraction.
xref avdd 0 en da db pg ng rs iref itest bias_ref
xamp avdd 0 da db pg_amp ng ref_amp
vrs rs rs_ladder 0
xladder rs_ladder 0 trim4 0 0 0 0 trim_ladder
xbias avdd 0 en iref vbp vbpc vbnc vbn vbcm bias_gen
xwire iref 0 cparasitic c=40f

* TIAN PROBE
vprobe pg pg_amp dc 0 ac 0
iprobe 0 pg_amp dc 0 ac 0

.control
op
let iref_ua = i(vrs)*1e6
echo "iref_ua = $&iref_ua"

* VOLTAGE AND CURRENT INJECTION
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 0.01 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 0.01 1g

* LOOP GAIN
let voltage_gain = -ac1.v(pg_amp)/ac1.v(pg)
let current_gain = -(1+ac2.i(vprobe))/ac2.i(vprobe)
let loop = (voltage_gain*current_gain-1)/(voltage_gain+current_gain+2)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
meas ac dc_gain_db find loop_db at=0.01
let loop_real = real(loop)
meas ac dc_real find loop_real at=0.01

* FIGURES
* A self-biased loop can settle in its zero state, and a loop of the wrong sign has no
* margin to speak of, so either case is reported as no margin at all.
let pm_deg = 180 + phase_at_ugf
if op1.iref_ua < 5
  echo "operating point in the zero state"
  let pm_deg = 0
end
if dc_real < 0
  echo "positive feedback at DC"
  let pm_deg = 0
end
let ugf_khz = ugf/1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
