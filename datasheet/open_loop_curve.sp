purediff-ota open-loop gain and phase for the datasheet plot

.include ../cells/purediff_ota.spice
.include ../benches/open_loop.inc

.control
op
let vocm_err = abs((v(outp) + v(outn))/2 - v(vocm))
let vod = abs(v(outp) - v(outn))
if vocm_err > 0.05 | vod > 0.05
  echo "operating point check failed: output common mode or offset out of range"
  quit 1
end

ac dec 20 1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac crossing when gain_db=0
let ugf_mhz = crossing/1e6
echo "ugf_mhz = $&ugf_mhz"
set wr_singlescale
set wr_vecnames
wrdata open_loop.dat gain_db phase_deg
.endc

.end
