purediff-ota model, input-referred noise spectrum, 1 Hz to 100 MHz

* The run folder holds the kit's libraries for tt (kit.inc) and the card fitted by a fresh
* run of the model bench (model_card.inc), both written by scripts/model_runs.py.
.include kit.inc
.include model_card.inc

* OPEN-LOOP SET-UP
* The drive, offset loop and loads of benches/open_loop.inc, with the model in place of the
* macro. The source and loop resistors are written noisy=0 so that .noise counts only the
* model.
.param vdd=3.3 vicm=0.9
vdd avdd 0 dc {vdd} ac 0
vocm vocm 0 1.35
vcm cmref 0 {vicm}
vid vid 0 dc 0 ac 1
ediff odiff 0 outp outn 1
rlow odiff corr 1meg noisy=0
clow corr 0 1
bsrcp srcp 0 v = v(cmref) + 0.5*v(vid) - 0.5*v(corr)
bsrcn srcn 0 v = v(cmref) - 0.5*v(vid) + 0.5*v(corr)
rsp srcp inp 100 noisy=0
rsn srcn inn 100 noisy=0

* DEVICE UNDER TEST
ndut avdd 0 inp inn outp outn vocm purediff_ota_fit
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

.control
pre_osdi purediff_ota.osdi
op
let vocm_err = abs((v(outp) + v(outn))/2 - v(vocm))
let vod = abs(v(outp) - v(outn))
if vocm_err > 0.05 | vod > 0.05
  echo "operating point check failed: output common mode or offset out of range"
  print v(outp) v(outn) v(vocm)
  quit 1
end
let vicm_err_mv = abs((v(inp) + v(inn))/2 - v(cmref))*1000
echo "vicm_err_mv = $&vicm_err_mv"

* SPECTRUM, 20 POINTS A DECADE
noise v(outp,outn) vid dec 20 1 100meg
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
let points = length(frequency)
echo "spectrum_points = $&points"
.endc

.end
