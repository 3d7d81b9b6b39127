purediff-ota chopped variant, idle supply current from power-up with chop toggling every 1 us
.include ../cells/purediff_ota_chop.spice
.include supply_drive.inc

* CHOP THROUGH 1 KOHM
* Held low until the held current has been read, then toggled every 1 us with 2 ns edges.
Vchop chop_source 0 pulse(0 {vdd} 50.5u 2n 2n 998n 2u)
Rchop chop_source chop 1k

* MACRO, ITEST OPEN
xdut avdd 0 inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest chop purediff_ota_chop

.options method=gear reltol=1e-4
* The step is held to 20 ns. With 50 ns and every leaf extracted the run stopped at tt on a
* time step too small at en, at the seventh edge of chop.
.tran 10n 58u 0 20n

.control
save i(Vdd) v(outp) v(outn)
run

* HELD, THEN TOGGLING
* The held window is the base macro's. The toggling one starts 1.5 us after the first edge
* and holds three whole periods of chop.
meas tran idd_held_avg avg i(Vdd) from=40u to=50u
meas tran idd_avg avg i(Vdd) from=52u to=58u
meas tran outp_idle find v(outp) at=58u
meas tran outn_idle find v(outn) at=58u
let idd_held_ma = -1000 * idd_held_avg
let idd_ma = -1000 * idd_avg
let clock_ua = 1000 * (idd_ma - idd_held_ma)
echo "outp_idle = $&outp_idle"
echo "outn_idle = $&outn_idle"
echo "idd_held_ma = $&idd_held_ma"
echo "idd_ma = $&idd_ma"
echo "clock_ua = $&clock_ua"
.endc
.end
