purediff-ota DC transfer of a resistive gain-of-two stage

.include ../cells/purediff_ota.spice

* SUPPLY AND STATIC INPUTS
.param vicm=0.9 vocm=1.35
vdd avdd 0 {vdd}
ven en 0 {vdd}
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vocm vocm 0 {vocm}
vcm cmref 0 {vicm}

* INPUT DRIVE
* The source common mode is set so that the divider of 1 MOhm and 2 MOhm puts the
* amplifier's inputs at vicm.
.param vscm={(3*vicm - vocm)/2}
vid vid 0 dc 0
bsrcp srcp 0 v = {vscm} + 0.5*v(vid)
bsrcn srcn 0 v = {vscm} - 0.5*v(vid)

* RESISTIVE GAIN OF TWO
* The same network as the model's record, so the two transfers can be compared point by point.
rinp srcp inp 1meg
rinn srcn inn 1meg
rfbp outn inp 2meg
rfbn outp inn 2meg

* DEVICE UNDER TEST
xdut avdd 0 inp inn outp outn vocm en t4 t3 t2 t1 t0 itest purediff_ota
vitest itest 0 1.0
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* STARTING GUESS
* The levels of benches/open_loop.inc, so that Newton starts near the operating point.
.nodeset v(xdut.xmacro.ng)=1.08 v(xdut.xmacro.pg)={vdd-1.13} v(xdut.xmacro.vbn)=0.94
.nodeset v(xdut.xmacro.vbnc)=1.38 v(xdut.xmacro.vbp)={vdd-1.07} v(xdut.xmacro.vbpc)={vdd-1.5}
.nodeset v(xdut.xmacro.vbcm)={vdd-0.9} v(xdut.cmc)=0.93
.nodeset v(outp)=1.35 v(outn)=1.35

.control
op
let vocm_err_mv = abs((v(outp) + v(outn))/2 - v(vocm))*1000
let vicm_err_mv = abs((v(inp) + v(inn))/2 - v(cmref))*1000
let iref_ua = i(vitest)*1e6
if iref_ua < 5
  echo "operating point check failed: reference in its zero state"
  quit 1
end
echo "vocm_err_mv = $&vocm_err_mv"
echo "vicm_err_mv = $&vicm_err_mv"

* TRANSFER, 101 POINTS
dc vid -0.5 0.5 0.01
let vod = v(outp) - v(outn)
let points = length(vod)
echo "transfer_points = $&points"
wrdata transfer.txt vod
.endc

.end
