purediff-ota supply current with en low, from power-up
.include ../cells/purediff_ota.spice

.param vicm=0.9 vocm=1.35

* SUPPLY AND STATIC PINS
* en is held low through 10k from power-up, with the trim pins at code 16.
Vdd avdd 0 pwl(0 0 5u {vdd})
Ren en 0 10k
Rtrim4 avdd trim4 10k
Rtrim3 trim3 0 10k
Rtrim2 trim2 0 10k
Rtrim1 trim1 0 10k
Rtrim0 trim0 0 10k
Vocm vocm 0 {vocm}

* INPUTS HELD AT VICM THROUGH 100 OHM
Vicm vicm 0 {vicm}
Rinp vicm inp 100
Rinn vicm inn 100

* 2 PF LOAD ON EACH OUTPUT
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* MACRO, ITEST OPEN
xdut avdd 0 inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest purediff_ota

.options method=gear reltol=1e-4
.tran 10n 1m 0 100n uic

.control
save i(Vdd) v(outp) v(outn) v(xdut.xmacro.iref)
run
* The current is read over the last 100 us of the first millisecond, before it settles. With
* en low bias_gen's iref line floats: the sign-off options' shunts hold it near avss, and
* without them it floats up and XM3 conducts from vbpc's pull-up.
meas tran idd_avg avg i(Vdd) from=0.9m to=1m
meas tran idd_late avg i(Vdd) from=0.95m to=1m
meas tran outp_off find v(outp) at=1m
meas tran outn_off find v(outn) at=1m
let idd_off_na = -1e9 * idd_avg
let drift_na = abs(idd_avg - idd_late)*1e9
echo "outp_off = $&outp_off"
echo "outn_off = $&outn_off"
echo "idd_drift_na = $&drift_na"
echo "idd_off_na = $&idd_off_na"
.endc
.end
