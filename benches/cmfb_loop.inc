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
* Same DC-only offset correction as the ac testbench, around inputs held at vicm.
ediff odiff 0 outp outn 1
rlow odiff corr 1meg
clow corr 0 1
bsrcp srcp 0 v = v(cmref) - 0.5*v(corr)
bsrcn srcn 0 v = v(cmref) + 0.5*v(corr)
rsp srcp inp 100
rsn srcn inn 100

* LOADS
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* STARTING GUESS
* Typical levels of the bias lines, as in the other small-signal testbenches.
.nodeset v(xdut.ng)=1.08 v(xdut.pg)={vdd-1.13} v(xdut.vbn)=0.94 v(xdut.vbnc)=1.38
.nodeset v(xdut.vbp)={vdd-1.07} v(xdut.vbpc)={vdd-1.5} v(xdut.vbcm)={vdd-0.9}
.nodeset v(cmc_amp)=0.93 v(cmc_core)=0.93 v(outp)=1.35 v(outn)=1.35 v(corr)=0

* TIAN PROBE
vprobe cmc_amp cmc_core dc 0 ac 1
iprobe 0 cmc_amp dc 0 ac 0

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

* VOLTAGE AND CURRENT INJECTION
ac dec 40 1 1g
let vprobe_v = v(cmc_amp)
let vprobe_i = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1g
let iprobe_v = v(cmc_amp)
let iprobe_i = i(vprobe)
let vv = ac1.vprobe_v
let vi = ac1.vprobe_i

* RETURN RATIO
let loop = -1/(1 - 1/(2*(vi*iprobe_v - vv*iprobe_i) + vv + iprobe_i))
let loop_mag = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_low find loop_mag at=10
meas ac crossing when loop_mag=0
meas ac phase_crossing find loop_phase when loop_mag=0
let loop_gain_db = loop_low
let loop_ugf_mhz = crossing/1e6
let pm_deg = 180 + phase_crossing
echo "loop_gain_db = $&loop_gain_db"
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

