purediff-ota chopped variant as a gain-of-two stage streaming at 1 MS/s
.include ../cells/purediff_ota_chop.spice
.include pga_network.inc

* SAMPLE TIMING
* Each sample starts with its reset, during which the input returns to vicm and chop toggles,
* and is read 5 ns before the next reset. The first reset lasts from power-up.
.param t_first=40u t_sample=1u n_samples=6
.param t_return=20n t_step=260n t_read=995n
.param t3={t_first+2*t_sample} t4={t_first+3*t_sample}
.param t5={t_first+4*t_sample} t6={t_first+5*t_sample}
.include chop_clocks.inc
.csparam t_first={t_first}
.csparam t_sample={t_sample}
.csparam n_samples={n_samples}
.csparam t_chop={t_chop}
.csparam t_open={t_open}
.csparam t_step={t_step}
.csparam t_read={t_read}
.csparam full_scale={2*vstep}

* SAMPLE SEQUENCE
* Three steps of +0.5 V and three of -0.5 V differential, so that each sign is averaged in
* both chop orders. The sign of each step, in units of vstep, drives both inputs around vicm.
Vsample sample 0 pwl(0 0
+ {t_first+t_step} 0 {t_first+t_step+5n} 1
+ {t2+t_return} 1 {t2+t_return+5n} 0 {t2+t_step} 0 {t2+t_step+5n} 1
+ {t3+t_return} 1 {t3+t_return+5n} 0 {t3+t_step} 0 {t3+t_step+5n} 1
+ {t4+t_return} 1 {t4+t_return+5n} 0 {t4+t_step} 0 {t4+t_step+5n} -1
+ {t5+t_return} -1 {t5+t_return+5n} 0 {t5+t_step} 0 {t5+t_step+5n} -1
+ {t6+t_return} -1 {t6+t_return+5n} 0 {t6+t_step} 0 {t6+t_step+5n} -1)
Einp inp_source vicm_source sample 0 {vstep/2}
Einn inn_source vicm_source sample 0 {-vstep/2}

* MACRO
xdut avdd avss gp gn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest chop purediff_ota_chop

.options method=gear reltol=1e-4
.tran 2n {t_first+n_samples*t_sample} 0 10n uic

.control
save v(outp) v(outn) v(vinp) v(vinn) v(gp) v(gn) v(avdd) v(chop)
save v(xdut.xmacro.straight_n) v(xdut.xmacro.cross_n) v(xdut.xmacro.straight_p) v(xdut.xmacro.cross_p)
run

let vout = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let vgate = (v(gp) + v(gn)) / 2
let t_before = t_first + t_open - 10n
let t_last = t_first + (n_samples - 1) * t_sample + t_read
meas tran vgate_cm find vgate at=$&t_before
meas tran avdd_level find v(avdd) at=$&t_last
meas tran outp_min min v(outp) from=$&t_before to=$&t_last
meas tran outp_max max v(outp) from=$&t_before to=$&t_last
meas tran outn_min min v(outn) from=$&t_before to=$&t_last
meas tran outn_max max v(outn) from=$&t_before to=$&t_last

* SAMPLES
* Each sample is read against -2 times its input step, both read as the macro saw them.
* The output between the opening and the step holds what the reset left behind: the bench's
* own switch charge, which lies outside the choppers, and what the previous sample left.
let output = vector(n_samples)
let ideal = vector(n_samples)
let charge = vector(n_samples)
let k = 0
while k < n_samples
  let t_start = t_first + k * t_sample
  let t_base = t_start + t_open - 10n
  let t_charge = t_start + t_step - 5n
  let t_end = t_start + t_read
  meas tran vin_base find vin at=$&t_base
  meas tran vout_charge find vout at=$&t_charge
  meas tran vout_end find vout at=$&t_end
  meas tran vin_end find vin at=$&t_end
  let output[k] = vout_end
  let ideal[k] = -2 * (vin_end - vin_base)
  let charge[k] = vout_charge
  let sample_error = 100 * abs(vout_end - ideal[k]) / full_scale
  let number = k + 1
  echo -n "sample$&number"
  echo "_error_pct = $&sample_error"
  unlet vin_base vout_charge vout_end vin_end
  let k = k + 1
end

* PAIR AVERAGES
* Pair k averages samples k - 1 and k, one in each chop state. The reset term is printed as
* the largest magnitude over the pairs, since its sign follows the samples before it.
let error_pct = 0
let reset_charge = 0
let k = 1
while k < n_samples
  let pair_output = (output[k] + output[k - 1]) / 2
  let pair_ideal = (ideal[k] + ideal[k - 1]) / 2
  let pair_charge = (charge[k] + charge[k - 1]) / 2
  let pair_error = 100 * abs(pair_output - pair_ideal) / full_scale
  let number = k + 1
  echo -n "pair$&number"
  echo "_error_pct = $&pair_error"
  if pair_error > error_pct
    let error_pct = pair_error
  end
  if abs(pair_charge) > reset_charge
    let reset_charge = abs(pair_charge)
  end
  let k = k + 1
end
let reset_charge_uv = 1e6 * reset_charge
echo "vgate_cm = $&vgate_cm"
echo "error_pct = $&error_pct"
echo "reset_charge_uv = $&reset_charge_uv"

* CHOPPER PHASES AT EACH EDGE
* A pair's gap is the time that both its lines are within 10% of the rail that turns their
* switches on, so both conduct fully. The settling time runs from chop crossing half of avdd
* to the last line reaching 90% of its swing.
let high = 0.9 * avdd_level
let low = 0.1 * avdd_level
let half = 0.5 * avdd_level
let gaps_n = vector(n_samples)
let gaps_p = vector(n_samples)
let edges = vector(4 * n_samples)
let settles = vector(n_samples)
let rising = 1
let k = 0
while k < n_samples
  if rising > 0
    set new_n = xdut.xmacro.straight_n
    set old_n = xdut.xmacro.cross_n
    set new_p = xdut.xmacro.straight_p
    set old_p = xdut.xmacro.cross_p
  else
    set new_n = xdut.xmacro.cross_n
    set old_n = xdut.xmacro.straight_n
    set new_p = xdut.xmacro.cross_p
    set old_p = xdut.xmacro.straight_p
  end
  let t_from = t_first + k * t_sample + t_chop - 1n
  let t_to = t_from + 100n
  meas tran chop_at when v(chop)=$&half cross=1 from=$&t_from to=$&t_to
  meas tran new_n_low when v($new_n)=$&low rise=1 from=$&t_from to=$&t_to
  meas tran new_n_high when v($new_n)=$&high rise=1 from=$&t_from to=$&t_to
  meas tran old_n_high when v($old_n)=$&high fall=1 from=$&t_from to=$&t_to
  meas tran old_n_low when v($old_n)=$&low fall=1 from=$&t_from to=$&t_to
  meas tran new_p_high when v($new_p)=$&high fall=1 from=$&t_from to=$&t_to
  meas tran new_p_low when v($new_p)=$&low fall=1 from=$&t_from to=$&t_to
  meas tran old_p_low when v($old_p)=$&low rise=1 from=$&t_from to=$&t_to
  meas tran old_p_high when v($old_p)=$&high rise=1 from=$&t_from to=$&t_to
  let gaps_n[k] = 1e9 * (old_n_high - new_n_high)
  let gaps_p[k] = 1e9 * (old_p_low - new_p_low)
  let edges[4 * k] = 1e9 * (new_n_high - new_n_low)
  let edges[4 * k + 1] = 1e9 * (old_n_low - old_n_high)
  let edges[4 * k + 2] = 1e9 * (new_p_low - new_p_high)
  let edges[4 * k + 3] = 1e9 * (old_p_high - old_p_low)
  let finish = vector(4)
  let finish[0] = new_n_high
  let finish[1] = old_n_low
  let finish[2] = new_p_low
  let finish[3] = old_p_high
  let settles[k] = 1e9 * (vecmax(finish) - chop_at)
  unlet chop_at new_n_low new_n_high old_n_high old_n_low new_p_high new_p_low old_p_low old_p_high
  let rising = 1 - rising
  let k = k + 1
end

* The lines must rest at a rail while the stage amplifies.
let rail_error_mv = 0
let k = 0
while k < n_samples
  let t_end = t_first + k * t_sample + t_read
  meas tran line_sn find v(xdut.xmacro.straight_n) at=$&t_end
  meas tran line_cn find v(xdut.xmacro.cross_n) at=$&t_end
  meas tran line_sp find v(xdut.xmacro.straight_p) at=$&t_end
  meas tran line_cp find v(xdut.xmacro.cross_p) at=$&t_end
  let lines = vector(4)
  let lines[0] = line_sn
  let lines[1] = line_cn
  let lines[2] = line_sp
  let lines[3] = line_cp
  let distance = 1000 * vecmax(abs(half - abs(lines - half)))
  if distance > rail_error_mv
    let rail_error_mv = distance
  end
  unlet line_sn line_cn line_sp line_cp
  let k = k + 1
end
let gap_n_ns = vecmin(gaps_n)
let gap_p_ns = vecmin(gaps_p)
let edge_ns = vecmax(edges)
let settle_ns = vecmax(settles)
echo "gap_n_ns = $&gap_n_ns"
echo "gap_p_ns = $&gap_p_ns"
echo "edge_ns = $&edge_ns"
echo "settle_ns = $&settle_ns"
echo "rail_error_mv = $&rail_error_mv"
.endc
.end
