purediff-ota chopped variant streaming at 1 MS/s with injected flicker noise, input at vicm

.include ../cells/purediff_ota_chop.spice
.include ../benches/pga_network.inc
.include ../build/records/chop_stream/noise_sources.inc

* SAMPLE TIMING
* As in the variant's chop_pga bench. The first sample, its interval and the number of samples
* come with the noise, so that the noise covers the run.
* Samples are read 10 ns before the next reset, not 5 ns as chop_pga reads them, because
* ngspice writes a time into a meas line with six digits. Past 1 ms a read 5 ns early would
* land on the reset edge itself.
.param t_read=990n
.include ../benches/chop_clocks.inc
.csparam t_first={t_first}
.csparam t_sample={t_sample}
.csparam n_samples={n_samples}
.csparam t_open={t_open}
.csparam t_read={t_read}
.csparam noise_start={noise_start}
.csparam noise_stop={noise_stop}

* INPUT HELD AT VICM
Vinp inp_source vicm_source 0
Vinn inn_source vicm_source 0

* NOISE INJECTION
* A current of gm*v/2 from one node of a pair to the other equals v at the pair's input. The
* folding nodes carry the pair's and the sinks' flicker, the top nodes that of the top sources.
* Both pairs lie inside the choppers, so the noise is modulated as the devices' own would be.
Gfold xdut.xmacro.xcore.foldb xdut.xmacro.xcore.folda fold_noise 0 {gm_pair/2}
Gtop xdut.xmacro.xcore.topb xdut.xmacro.xcore.topa top_noise 0 {gm_pair/2}

* MACRO
xdut avdd avss gp gn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest chop purediff_ota_chop

.options method=gear reltol=1e-4
.tran 2n {t_first+n_samples*t_sample} 0 10n uic

.control
save v(outp) v(outn) v(chop) v(fold_noise) v(top_noise)
save v(xdut.xmacro.xcore.folda) v(xdut.xmacro.xcore.srcn) v(xdut.xmacro.xcore.topa) v(xdut.xmacro.xcore.casn)
run
set tranplot = $curplot

* RUN AND NOISE COVER THE SAMPLES
let t_last = t_first + (n_samples - 1)*t_sample + t_read
let t_reached = time[length(time) - 1]
if t_reached < t_last
  echo "transient check failed: the run stopped before the last sample"
  quit 1
end
if noise_start > t_first + t_sample | noise_stop < t_last
  echo "noise check failed: the noise does not cover the samples"
  quit 1
end

* INJECTION CHECK
* The deck reaches the nodes by their hierarchical names. Had a name missed, the source would
* sit on a new node of its own, far from the level of the node that it names.
let t_check = t_first + t_open - 10n
meas tran folda_v find v(xdut.xmacro.xcore.folda) at=$&t_check
meas tran srcn_v find v(xdut.xmacro.xcore.srcn) at=$&t_check
meas tran topa_v find v(xdut.xmacro.xcore.topa) at=$&t_check
meas tran casn_v find v(xdut.xmacro.xcore.casn) at=$&t_check
let fold_gap_mv = 1000*abs(folda_v - srcn_v)
let top_gap_mv = 1000*abs(topa_v - casn_v)
if folda_v < 0.2 | folda_v > 1.0 | topa_v < 2.0 | topa_v > 3.3 | fold_gap_mv > 20 | top_gap_mv > 20
  echo "injection check failed: a noise source is not on its node"
  quit 1
end

* SAMPLES
* Each sample is read 10 ns before the next reset, with the injected noise and the level of
* chop at that time. The noise is also read 10 ns before the reset
* opens, since the output that the reset holds follows the error at that time.
let vout = v(outp) - v(outn)
let injected_in = v(fold_noise) + v(top_noise)
let output = vector(n_samples)
let injected = vector(n_samples)
let injected_open = vector(n_samples)
let chop_level = vector(n_samples)
let k = 0
while k < n_samples
  let t_base = t_first + k*t_sample + t_open - 10n
  let t_end = t_first + k*t_sample + t_read
  meas tran vout_end find vout at=$&t_end
  meas tran injected_end find injected_in at=$&t_end
  meas tran injected_base find injected_in at=$&t_base
  meas tran chop_end find v(chop) at=$&t_end
  let output[k] = vout_end
  let injected[k] = injected_end
  let injected_open[k] = injected_base
  let chop_level[k] = chop_end
  unlet vout_end injected_end injected_base chop_end
  let k = k + 1
end

* A failed measure leaves its sample unset, which shows here as an output far off.
if vecmax(abs(output)) > 0.1 | vecmax(abs(injected)) > 1e-3
  echo "sample check failed: a sample was not read"
  quit 1
end
let out_rms_uv = 1e6*sqrt(mean((output - mean(output))^2))
let injected_rms_uv = 1e6*sqrt(mean((injected - mean(injected))^2))

* Written in a plot of their own, so that the sample index is the scale.
setplot new
let index = vector(n_samples)
let output = {$tranplot}.output
let injected = {$tranplot}.injected
let injected_open = {$tranplot}.injected_open
let chop_level = {$tranplot}.chop_level
setscale index
set wr_singlescale
set wr_vecnames
wrdata stream_samples.txt output injected injected_open chop_level
setplot $tranplot

echo "samples_read = $&n_samples"
echo "folda_v = $&folda_v"
echo "fold_gap_mv = $&fold_gap_mv"
echo "topa_v = $&topa_v"
echo "top_gap_mv = $&top_gap_mv"
echo "out_rms_uv = $&out_rms_uv"
echo "injected_rms_uv = $&injected_rms_uv"
.endc
.end
