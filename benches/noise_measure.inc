* TEST CURRENTS INTO THE BIAS LINES
* Without DC or AC, they leave the operating point and the noise alone until a line's
* transfer is measured below.
iline_vbp 0 xdut.xmacro.vbp dc 0 ac 0
iline_vbpc 0 xdut.xmacro.vbpc dc 0 ac 0
iline_vbnc 0 xdut.xmacro.vbnc dc 0 ac 0
iline_vbn 0 xdut.xmacro.vbn dc 0 ac 0
iline_vbcm 0 xdut.xmacro.vbcm dc 0 ac 0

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

* NOISE AT 100 KHZ
noise v(outp,outn) vid lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"

* NOISE THROUGH THE BIAS LINES
* Drawn cells are simulated as extracted, where every finger is a device with a new name, so
* no device is listed by name. The bias lines keep their names, so each line's own noise is
* taken at the line and carried to the output by the line's transfer, found by driving the
* test current above into it. The lines are summed as uncorrelated. The rest of the power is
* the core, the CMFB amplifier and the reference together. Running values are kept in
* variables, because every analysis below starts a plot of its own.
let total = onoise_spectrum^2
set total_power = "$&total"
set listed = 0
set share1 = 0
set share2 = 0
set share3 = 0
set top1 = none
set top2 = none
set top3 = none
foreach line vbp vbpc vbnc vbn vbcm
  alter vid acmag=0
  alter iline_$line acmag=1
  ac lin 1 100k 100k
  let transfer = abs(v(outp,outn)/v(xdut.xmacro.$line))
  set line_transfer = "$&transfer"
  alter iline_$line acmag=0
  alter vid acmag=1
  noise v(xdut.xmacro.$line) vid lin 1 100k 100k
  let share = 100*(onoise_spectrum*$line_transfer)^2/$total_power
  let sum = $listed + share
  set listed = "$&sum"
  if share > $share1
    set share3 = "$share2"
    set top3 = "$top2"
    set share2 = "$share1"
    set top2 = "$top1"
    set share1 = "$&share"
    set top1 = "$line"
  else
    if share > $share2
      set share3 = "$share2"
      set top3 = "$top2"
      set share2 = "$&share"
      set top2 = "$line"
    else
      if share > $share3
        set share3 = "$&share"
        set top3 = "$line"
      end
    end
  end
end
let rest = 100 - $listed
echo "noise_bias_top1_pct = $share1"
echo "noise_bias_top2_pct = $share2"
echo "noise_bias_top3_pct = $share3"
echo "bias line noise contributor 1: $top1"
echo "bias line noise contributor 2: $top2"
echo "bias line noise contributor 3: $top3"
echo "noise_bias_pct = $listed"
echo "noise_rest_pct = $&rest"
.endc
