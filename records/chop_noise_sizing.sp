purediff-ota chopped variant, flicker noise of the core's groups for the streamed record

.include ../cells/purediff_ota_chop.spice
.include ../benches/chop_open_loop.inc
.include ../benches/chop_phases.inc

.control
op

* OPERATING POINT CHECK
let vicm_err_mv = abs((v(inp) + v(inn))/2 - v(cmref))*1000
let vocm_err = abs((v(outp) + v(outn))/2 - v(vocm))
let vod = abs(v(outp) - v(outn))
if vocm_err > 0.05 | vod > 0.05
  echo "operating point check failed: output common mode or offset out of range"
  print v(outp) v(outn) v(vocm)
  quit 1
end
echo "vicm_err_mv = $&vicm_err_mv"

* PAIR TRANSCONDUCTANCE
* The groups' device lists come from benches/chop_groups.tcl, which runs this deck. The
* streamed record injects each group's noise as a current gm*vn/2 between the folding
* nodes or the top nodes, so the pair's gm converts the input-referred spectra.
* The parameter's brackets come from a variable, because ngspice reads "$device[gm]" as an
* index into the loop's list.
set gm_parameter = "[gm]"
let gm_sum = 0
foreach device $pair_a_devices $pair_b_devices
  let gm_sum = gm_sum + @n.xdut.xmacro.xcore.$device$gm_parameter
end
let gm_pair_ms = gm_sum/2*1000
let folda_v = v(xdut.xmacro.xcore.folda)
let topa_v = v(xdut.xmacro.xcore.topa)
echo "gm_pair_ms = $&gm_pair_ms"
echo "folda_v = $&folda_v"
echo "topa_v = $&topa_v"

* SPECTRA BY GROUP
* Each group's output noise over the gain is its input-referred share. Ten points a decade,
* so point 30 is 1 kHz and point 50 is 100 kHz.
noise v(outp,outn) vid dec 10 1 10meg 1
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let pair = 0*onoise_spectrum
foreach device $pair_a_devices $pair_b_devices
  let pair = pair + onoise_n.xdut.xmacro.xcore.$device^2
end
let sinks = 0*onoise_spectrum
foreach device $sink_a_devices $sink_b_devices
  let sinks = sinks + onoise_n.xdut.xmacro.xcore.$device^2
end
let tops = 0*onoise_spectrum
foreach device $top_a_devices $top_b_devices
  let tops = tops + onoise_n.xdut.xmacro.xcore.$device^2
end
let pair = sqrt(pair)/gain
let sinks = sqrt(sinks)/gain
let tops = sqrt(tops)/gain
wrdata sizing_spectra.txt inoise_spectrum pair sinks tops
let points = length(frequency)
let vn_1k_nv = inoise_spectrum[30]*1e9
let vn_100k_nv = inoise_spectrum[50]*1e9
let pair_1k_nv = pair[30]*1e9
let sinks_1k_nv = sinks[30]*1e9
let tops_1k_nv = tops[30]*1e9
echo "spectrum_points = $&points"
echo "vn_1k_nv = $&vn_1k_nv"
echo "vn_100k_nv = $&vn_100k_nv"
echo "pair_1k_nv = $&pair_1k_nv"
echo "sinks_1k_nv = $&sinks_1k_nv"
echo "tops_1k_nv = $&tops_1k_nv"
.endc

.end
