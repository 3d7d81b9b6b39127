purediff-ota input-referred noise at 100 kHz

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

* NOISE AT 100 KHZ
* The summary point (last argument) is needed for ngspice to keep each device's share.
noise v(outp,outn) vid lin 1 100k 100k 1
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"

* LARGEST CONTRIBUTORS
let total = onoise_spectrum^2
let listed = 0
let share1 = 0
let share2 = 0
let share3 = 0
set top1 = none
set top2 = none
set top3 = none
foreach name xcore.xm1.nsg13_hv_pmos xcore.xm2.nsg13_hv_pmos xcore.xm3.nsg13_hv_pmos xcore.xm4.nsg13_hv_nmos xcore.xm5.nsg13_hv_nmos xcore.xm6.nsg13_hv_nmos xcore.xm7.nsg13_hv_nmos xcore.xm8.nsg13_hv_nmos xcore.xm9.nsg13_hv_nmos xcore.xm10.nsg13_hv_pmos xcore.xm11.nsg13_hv_pmos xcore.xm12.nsg13_hv_pmos xcore.xm13.nsg13_hv_pmos xbias.xm1.nsg13_hv_nmos xbias.xm2.nsg13_hv_nmos xbias.xm3.nsg13_hv_nmos xbias.xm4.nsg13_hv_pmos xbias.xm5.nsg13_hv_pmos xbias.xm6.nsg13_hv_nmos xbias.xm7.nsg13_hv_nmos xbias.xm8.nsg13_hv_nmos xbias.xm9.nsg13_hv_pmos xbias.xm10.nsg13_hv_pmos xbias.xm11.nsg13_hv_nmos xbias.xm12.nsg13_hv_nmos xbias.xm13.nsg13_hv_pmos xbias.xr1.nr1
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
echo "noise_top1_pct = $&share1"
echo "noise_top2_pct = $&share2"
echo "noise_top3_pct = $&share3"
echo "noise contributor 1: $top1"
echo "noise contributor 2: $top2"
echo "noise contributor 3: $top3"
echo "noise_listed_pct = $&listed"

* SHARE BY DEVICE CLASS
let pair = 100*(onoise_n.xdut.xmacro.xcore.xm2.nsg13_hv_pmos^2 + onoise_n.xdut.xmacro.xcore.xm3.nsg13_hv_pmos^2)/total
let sinks = 100*(onoise_n.xdut.xmacro.xcore.xm4.nsg13_hv_nmos^2 + onoise_n.xdut.xmacro.xcore.xm5.nsg13_hv_nmos^2 + onoise_n.xdut.xmacro.xcore.xm6.nsg13_hv_nmos^2 + onoise_n.xdut.xmacro.xcore.xm7.nsg13_hv_nmos^2)/total
let top = 100*(onoise_n.xdut.xmacro.xcore.xm12.nsg13_hv_pmos^2 + onoise_n.xdut.xmacro.xcore.xm13.nsg13_hv_pmos^2)/total
echo "noise_pair_pct = $&pair"
echo "noise_sinks_pct = $&sinks"
echo "noise_top_pct = $&top"
.endc

.end
