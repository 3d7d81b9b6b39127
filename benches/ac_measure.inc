.control
op

* OPERATING POINT CHECK
let vicm_seen = (v(inp) + v(inn))/2
let vicm_err_mv = abs(vicm_seen - v(cmref))*1000
let vocm_err = abs((v(outp) + v(outn))/2 - v(vocm))
let vod = abs(v(outp) - v(outn))
if vocm_err > 0.05 | vod > 0.05
  echo "operating point check failed: output common mode or offset out of range"
  print v(outp) v(outn) v(vocm)
  quit 1
end
echo "vicm_seen = $&vicm_seen"
echo "vicm_err_mv = $&vicm_err_mv"

* OPEN-LOOP RESPONSE
ac dec 40 1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag = db(gain)
let gain_phase = 180/pi*cph(gain)
meas ac gain_low find gain_mag at=10
meas ac crossing when gain_mag=0
meas ac phase_crossing find gain_phase when gain_mag=0
meas ac phase_low find gain_phase at=10
let gain_db = gain_low
let ugf_mhz = crossing/1e6

* A gain that is inverted at DC turns the loop around the amplifier into positive feedback.
* Its phase is then counted from -180 deg at DC, so that its margin comes out negative.
let pm_deg = 180 + phase_crossing
if phase_low > 90
  let pm_deg = pm_deg - 360
end
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
