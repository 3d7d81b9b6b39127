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
* The summary point (last argument) is needed for ngspice to keep each device's share.
noise v(outp,outn) vid lin 1 100k 100k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"

* LARGEST CONTRIBUTORS IN BIAS_GEN
* Drawn cells are simulated as extracted, where every finger is a device with a new name, so
* only bias_gen, which is never drawn, is listed by name. The core, the CMFB amplifier and the
* reference are given together, as the rest of the power.
let total = onoise_spectrum^2
let listed = 0
let share1 = 0
let share2 = 0
let share3 = 0
set top1 = none
set top2 = none
set top3 = none
foreach name xbias.xm1.nsg13_hv_nmos xbias.xm2.nsg13_hv_nmos xbias.xm3.nsg13_hv_nmos xbias.xm4.nsg13_hv_pmos xbias.xm5.nsg13_hv_pmos xbias.xm6.nsg13_hv_nmos xbias.xm7.nsg13_hv_nmos xbias.xm8.nsg13_hv_nmos xbias.xm9.nsg13_hv_pmos xbias.xm10.nsg13_hv_pmos xbias.xm11.nsg13_hv_nmos xbias.xm12.nsg13_hv_nmos xbias.xm13.nsg13_hv_pmos xbias.xr1.nr1
  let share = 100*onoise_n.xdut.xmacro.$name^2/total
  let listed = listed + share
  if share > share1
    let share3 = share2
    set top3 = "$top2"
    let share2 = share1
    set top2 = "$top1"
    let share1 = share
    set top1 = "$name"
  else
    if share > share2
      let share3 = share2
      set top3 = "$top2"
      let share2 = share
      set top2 = "$name"
    else
      if share > share3
        let share3 = share
        set top3 = "$name"
      end
    end
  end
end
let rest = 100 - listed
echo "noise_bias_top1_pct = $&share1"
echo "noise_bias_top2_pct = $&share2"
echo "noise_bias_top3_pct = $&share3"
echo "bias_gen noise contributor 1: $top1"
echo "bias_gen noise contributor 2: $top2"
echo "bias_gen noise contributor 3: $top3"
echo "noise_bias_pct = $&listed"
echo "noise_rest_pct = $&rest"
.endc
