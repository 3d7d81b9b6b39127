purediff-ota differential supply rejection at 100 kHz

.include ../cells/purediff_ota.spice
.include open_loop.inc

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

* DIFFERENTIAL GAIN
ac lin 1 100k 100k
let gain = abs((v(outp) - v(outn))/(v(inp) - v(inn)))

* SUPPLY TO DIFFERENTIAL OUTPUT
* Without mismatch the differential output is only rounding noise, so it is floored
* at 1e-12 V/V to keep the logarithm finite.
alter vid acmag=0
alter vdd acmag=1
ac lin 1 100k 100k
let supply = abs(v(outp) - v(outn)) + 1e-12
let psrr_db = db(ac1.gain/supply)
echo "psrr_db = $&psrr_db"
.endc

.end
