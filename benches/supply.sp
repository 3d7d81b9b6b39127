purediff-ota idle supply current from power-up, itest open
.include ../cells/purediff_ota.spice

.param vicm=0.9 vocm=1.35

* SUPPLY AND STATIC PINS
Vdd avdd 0 pwl(0 0 5u {vdd})
Ren avdd en 10k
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

* 2 PF ADC LOAD ON EACH OUTPUT
XCLP1 outp 0 cap_cmim w=25.75u l=25.75u
XCLP2 outp 0 cap_cmim w=25.75u l=25.75u
XCLN1 outn 0 cap_cmim w=25.75u l=25.75u
XCLN2 outn 0 cap_cmim w=25.75u l=25.75u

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
