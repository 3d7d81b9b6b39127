purediff-ota input-referred noise spectrum, 1 Hz to 100 MHz

.include ../cells/purediff_ota.spice
.include ../benches/open_loop.inc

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

* SPECTRUM
* Written into the run folder, 20 points a decade, so point 100 is 100 kHz.
noise v(outp,outn) vid dec 20 1 100meg
setplot noise1
wrdata noise_spectrum.txt inoise_spectrum
let points = length(frequency)
let spot_hz = frequency[100]
let vn_nv = inoise_spectrum[100]*1e9
echo "spectrum_points = $&points"
echo "spot_hz = $&spot_hz"
echo "vn_nv = $&vn_nv"
.endc

.end
