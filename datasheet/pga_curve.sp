purediff-ota gain-of-two step response for the datasheet plot
.include ../cells/purediff_ota.spice
.include ../benches/pga_stage.inc

.control
save v(outp) v(outn) v(vinp) v(vinn)
run
let vout = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
let t_read1 = t_step1 + t_settle
meas tran vout_read1 find vout at=$&t_read1
set wr_singlescale
set wr_vecnames
wrdata pga_step.dat v(outp) v(outn) vout vin
.endc
.end
