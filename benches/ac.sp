purediff-ota open-loop differential gain, unity-gain frequency and phase margin

.include ../cells/purediff_ota.spice

.param vicm=0.9

* SUPPLY AND STATIC INPUTS
vdd avdd 0 {vdd}
ven en 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vocm vocm 0 1.35
vcm cmref 0 {vicm}

* INPUT DRIVE
* The correction loop cancels the differential output offset at DC only. It moves the
* two inputs in opposite directions around vicm, so the pair's gate common mode stays put.
vid vid 0 dc 0 ac 1
ediff odiff 0 outp outn 1
rlow odiff corr 1meg
clow corr 0 1
bsrcp srcp 0 v = v(cmref) + 0.5*v(vid) - 0.5*v(corr)
bsrcn srcn 0 v = v(cmref) - 0.5*v(vid) + 0.5*v(corr)
rsp srcp inp 100
rsn srcn inn 100

* DEVICE UNDER TEST
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest purediff_ota
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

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
let gain_db = gain_low
let ugf_mhz = crossing/1e6
let pm_deg = 180 + phase_crossing
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
