purediff-ota idle supply current from power-up, itest open
.include ../cells/purediff_ota.spice
.include supply_drive.inc

* MACRO, ITEST OPEN
xdut avdd 0 inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest purediff_ota

.options method=gear reltol=1e-4
.tran 10n 50u 0 50n

.control
save i(Vdd) v(outp) v(outn)
run
* The current is averaged after the reference and the common-mode loop have settled.
meas tran idd_avg avg i(Vdd) from=40u to=50u
meas tran outp_idle find v(outp) at=50u
meas tran outn_idle find v(outn) at=50u
let idd_ma = -1000 * idd_avg
echo "outp_idle = $&outp_idle"
echo "outn_idle = $&outn_idle"
echo "idd_ma = $&idd_ma"
.endc
.end
