purediff-ota as a switched-capacitor gain-of-two stage from power-up
.include ../cells/purediff_ota.spice
.include pga_stage.inc

.control
save v(outp) v(outn) v(vinp) v(vinn) v(gp) v(gn) v(avdd)
run

* Measure times come from the parameters above through .csparam, because .control
* lines do not evaluate {expressions}.
let vout = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let vgate = (v(gp) + v(gn)) / 2
let t_before1 = t_reset - 10n
let t_read1 = t_step1 + t_settle
let t_before2 = t_open2 - 10n
let t_read2 = t_step2 + t_settle
let t_end1 = t_step1 + 1u
let t_end2 = t_step2 + 1u
meas tran vout_reset1 find vout at=$&t_before1
meas tran vin_reset1 find vin at=$&t_before1
meas tran vgate_cm find vgate at=$&t_before1
meas tran vout_read1 find vout at=$&t_read1
meas tran vin_read1 find vin at=$&t_read1
meas tran vin_reset2 find vin at=$&t_before2
meas tran vout_read2 find vout at=$&t_read2
meas tran vin_read2 find vin at=$&t_read2
meas tran outp_min min v(outp) from=$&t_step1 to=$&t_end1
meas tran outp_max max v(outp) from=$&t_step2 to=$&t_end2

* Gain of minus two about a zero differential output, which the reset leaves.
let ideal1 = -2 * (vin_read1 - vin_reset1)
let ideal2 = -2 * (vin_read2 - vin_reset2)
let error1 = 100 * abs(vout_read1 - ideal1) / abs(ideal1)
let error2 = 100 * abs(vout_read2 - ideal2) / abs(ideal2)
let error_pct = error1
if error2 > error1
  let error_pct = error2
end

echo "step1_error_pct = $&error1"
echo "step2_error_pct = $&error2"
echo "error_pct = $&error_pct"

* SETTLING CURVE
* The worse of the two steps 200 ns, 500 ns and 1 us after each, printed with no row.
let t_early1 = t_step1 + 200n
let t_early2 = t_step2 + 200n
meas tran vout_early1 find vout at=$&t_early1
meas tran vin_early1 find vin at=$&t_early1
meas tran vout_early2 find vout at=$&t_early2
meas tran vin_early2 find vin at=$&t_early2
meas tran vout_late1 find vout at=$&t_end1
meas tran vin_late1 find vin at=$&t_end1
meas tran vout_late2 find vout at=$&t_end2
meas tran vin_late2 find vin at=$&t_end2
let early1 = 100 * abs(vout_early1 + 2 * (vin_early1 - vin_reset1)) / abs(2 * (vin_early1 - vin_reset1))
let early2 = 100 * abs(vout_early2 + 2 * (vin_early2 - vin_reset2)) / abs(2 * (vin_early2 - vin_reset2))
let late1 = 100 * abs(vout_late1 + 2 * (vin_late1 - vin_reset1)) / abs(2 * (vin_late1 - vin_reset1))
let late2 = 100 * abs(vout_late2 + 2 * (vin_late2 - vin_reset2)) / abs(2 * (vin_late2 - vin_reset2))
let error_200ns_pct = early1
if early2 > early1
  let error_200ns_pct = early2
end
let error_1us_pct = late1
if late2 > late1
  let error_1us_pct = late2
end
echo "error_200ns_pct = $&error_200ns_pct"
echo "error_500ns_pct = $&error_pct"
echo "error_1us_pct = $&error_1us_pct"
.endc
.end
