purediff-ota chopped variant streaming tones at 1 MS/s, for the gain of the pair averages

.include ../cells/purediff_ota_chop.spice
.include ../benches/pga_network.inc
.include ../build/records/chop_tones/tone_levels.inc

* SAMPLE TIMING
* As in the variant's chop_pga bench. The first sample, its interval and the number of samples
* come with the levels.
.param t_return=20n t_step=260n t_read=995n
.include ../benches/chop_clocks.inc
.csparam t_first={t_first}
.csparam t_sample={t_sample}
.csparam n_samples={n_samples}
.csparam t_open={t_open}
.csparam t_read={t_read}

* SAMPLE SEQUENCE
* The level of each sample, in volts of differential input, changes 60 ns into the reset,
* while the gate returns the input to vicm from 20 ns to 260 ns.
Vgate gate 0 pulse(1 0 {t_first+t_return} 5n 5n {t_step-t_return-5n} {t_sample})
Bsample sample 0 v = v(level)*v(gate)
Einp inp_source vicm_source sample 0 0.5
Einn inn_source vicm_source sample 0 -0.5

* MACRO
xdut avdd avss gp gn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest chop purediff_ota_chop

.options method=gear reltol=1e-4
.tran 2n {t_first+n_samples*t_sample} 0 10n uic

.control
save v(outp) v(outn) v(vinp) v(vinn) v(chop)
run
set tranplot = $curplot

* RUN COVERS THE SAMPLES
let t_last = t_first + (n_samples - 1)*t_sample + t_read
let t_reached = time[length(time) - 1]
if t_reached < t_last
  echo "transient check failed: the run stopped before the last sample"
  quit 1
end

* SAMPLES
* Each sample is read 5 ns before the next reset, as chop_pga reads it, with the input step
* that the macro saw from the end of the reset.
let vout = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let output = vector(n_samples)
let input = vector(n_samples)
let chop_level = vector(n_samples)
let k = 0
while k < n_samples
  let t_start = t_first + k*t_sample
  let t_base = t_start + t_open - 10n
  let t_end = t_start + t_read
  meas tran vin_base find vin at=$&t_base
  meas tran vin_end find vin at=$&t_end
  meas tran vout_end find vout at=$&t_end
  meas tran chop_end find v(chop) at=$&t_end
  let output[k] = vout_end
  let input[k] = vin_end - vin_base
  let chop_level[k] = chop_end
  unlet vin_base vin_end vout_end chop_end
  let k = k + 1
end

* A failed measure leaves its sample unset, which shows here as an output far off.
if vecmax(abs(output)) > 1.2 | vecmax(abs(input)) > 0.6
  echo "sample check failed: a sample was not read"
  quit 1
end
let output_peak = vecmax(abs(output))
let input_peak = vecmax(abs(input))

* Written in a plot of their own, so that the sample index is the scale.
setplot new
let index = vector(n_samples)
let output = {$tranplot}.output
let input = {$tranplot}.input
let chop_level = {$tranplot}.chop_level
setscale index
set wr_singlescale
set wr_vecnames
wrdata tone_samples.txt output input chop_level
setplot $tranplot

echo "samples_read = $&n_samples"
echo "output_peak = $&output_peak"
echo "input_peak = $&input_peak"
.endc
.end
