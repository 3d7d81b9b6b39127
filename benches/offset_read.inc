* OPERATING POINT CHECK
let vicm_seen = (v(inp) + v(inn))/2
let vicm_err_mv = abs(vicm_seen - v(cmref))*1000
let vocm_err = abs((v(outp) + v(outn))/2 - v(vocm))
if vocm_err > 0.05
  echo "operating point check failed: output common mode out of range"
  print v(outp) v(outn) v(vocm)
  quit 1
end

* A DC solution holds the offset loop's capacitor open, so corr equals the differential
* output. The transient fallback that ngspice takes when Newton fails leaves corr near its
* starting guess, and the offset read from it would be wrong.
let loop_error = abs(v(corr) - (v(outp) - v(outn)))
if loop_error > 1e-6
  echo "operating point check failed: the offset loop is not at its DC balance"
  print v(corr) v(outp) v(outn)
  quit 1
end

* OUTPUT COMMON-MODE ERROR
let cm_err_mv = ((v(outp) + v(outn))/2 - v(vocm))*1000

* INPUT OFFSET
* With unity DC feedback the inputs settle at minus the offset, within offset/gain.
let vos_mv = (v(inn) - v(inp))*1000
