purediff-ota output common-mode settling after a current step into both outputs

.include ../cells/purediff_ota.spice

.param vicm=0.9
.param t_step=100u t_final=80u
.csparam t_step={t_step}
.csparam t_final={t_final}

* SUPPLY AND STATIC PINS
* The supply ramps from zero, as in the pga testbench, so no DC operating point is needed.
* The step comes 100 us later, because the common mode takes about 70 us to settle from
* power-up through the strings' residual doublet (7 us time constant).
vdd avdd_source 0 pwl(0 0 5u {vdd})
rdd avdd_source avdd 1
ren avdd en 10k
rtrim4 avdd trim4 10k
rtrim3 trim3 0 10k
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
vocm vocm_source 0 1.35
rocm vocm_source vocm 1k

* INPUTS HELD AT VICM THROUGH 100 OHM
vicm vicm_source 0 {vicm}
rinp vicm_source inp 100
rinn vicm_source inn 100

* COMMON-MODE STEP, 1 UA INTO EACH OUTPUT WITH A 2 NS EDGE
istepp 0 outp pwl(0 0 {t_step} 0 {t_step+2n} 1u)
istepn 0 outn pwl(0 0 {t_step} 0 {t_step+2n} 1u)

* MACRO AND ITS 2 PF LOADS
xdut avdd 0 inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest purediff_ota
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.tran 5n {t_step+t_final+200n} 0 50n uic

.control
save v(outp) v(outn) v(inp) v(inn) v(vocm) v(vicm_source)
op

* STEP RESPONSE
run
let vcm = (v(outp) + v(outn))/2
let vod = abs(v(outp) - v(outn))
let vin_cm = (v(inp) + v(inn))/2
let t_early = t_step - 1u
let t_before = t_step - 100n
let t_fast = t_step + 50n
let t_read = t_step + 1u
let t_end = t_step + t_final
meas tran vcm_early find vcm at=$&t_early
meas tran vcm_before find vcm at=$&t_before
meas tran vod_before find vod at=$&t_before
meas tran vicm_seen find vin_cm at=$&t_before
meas tran vicm_source find v(vicm_source) at=$&t_before
meas tran vocm_before find v(vocm) at=$&t_before
meas tran vcm_fast find vcm at=$&t_fast
meas tran vcm_read find vcm at=$&t_read
meas tran vcm_end find vcm at=$&t_end
meas tran vcm_peak max vcm from=$&t_step to=$&t_end
let jump_mv = (vcm_fast - vcm_before)*1000
let read_mv = (vcm_read - vcm_before)*1000
let final_mv = (vcm_end - vcm_before)*1000
let peak_mv = (vcm_peak - vcm_before)*1000

* BIAS POINT BEFORE THE STEP
let vicm_err_mv = abs(vicm_seen - vicm_source)*1000
let vocm_err = abs(vcm_before - vocm_before)
if vocm_err > 0.05 | vod_before > 0.05
  echo "bias check failed: output common mode or offset out of range before the step"
  quit 1
end
echo "vicm_seen = $&vicm_seen"
echo "vicm_err_mv = $&vicm_err_mv"

* A start that has not settled, or a loop that moved the wrong way or not at all, has no
* settling figure.
let drift_mv = abs(vcm_before - vcm_early)*1000
if drift_mv > 0.1
  echo "common-mode step check failed: output common mode still moving before the step"
  quit 1
end
if final_mv < 0.1
  echo "common-mode step check failed: no positive final shift"
  quit 1
end
let settle_pct = 100*abs(read_mv/final_mv - 1)
echo "cm_jump_mv = $&jump_mv"
echo "cm_1us_mv = $&read_mv"
echo "cm_peak_mv = $&peak_mv"
echo "cm_final_mv = $&final_mv"
echo "settle_pct = $&settle_pct"
.endc

.end
