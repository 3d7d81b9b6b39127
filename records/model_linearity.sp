purediff-ota model, DC transfer of a resistive gain-of-two stage

* The run folder holds the kit's libraries for tt (kit.inc) and the card fitted by a fresh
* run of the model bench (model_card.inc), both written by scripts/model_runs.py.
.include kit.inc
.include model_card.inc

* SUPPLY AND REFERENCES
.param vdd=3.3 vicm=0.9 vocm=1.35
vdd avdd 0 {vdd}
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
* The switched-capacitor stage of the pga bench leaves its inputs without a DC path, so a DC
* transfer needs resistors. 2 MOhm over 1 MOhm gives the same gain of two, and each output
* side is loaded by about 3 MOhm, next to the model's own output resistance of a few MOhm.
* srcp drives inp and outn returns to it, so v(outp,outn) follows +2*vid.
rinp srcp inp 1meg
rinn srcn inn 1meg
rfbp outn inp 2meg
rfbn outp inn 2meg

* DEVICE UNDER TEST
ndut avdd 0 inp inn outp outn vocm purediff_ota_fit

.control
pre_osdi purediff_ota.osdi
op
let vocm_err_mv = abs((v(outp) + v(outn))/2 - v(vocm))*1000
let vicm_err_mv = abs((v(inp) + v(inn))/2 - v(cmref))*1000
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
