purediff-ota chopped variant, supply current with en low while chop keeps toggling
.include ../cells/purediff_ota_chop.spice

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

* CHOP THROUGH 1 KOHM
* Held low until the held current has been read, then toggled every 1 us with 2 ns edges.
* chopping = 0 holds it low throughout.
.param chopping=1
Vchop chop_source 0 pulse(0 {chopping*vdd} 30.5u 2n 2n 998n 2u)
Rchop chop_source chop 1k

* MACRO, ITEST OPEN
xdut avdd 0 inp inn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest chop purediff_ota_chop

.options method=gear reltol=1e-4
.tran 10n 52u 0 10n uic

.control
save i(Vdd) v(outp) v(outn)
save v(xdut.xmacro.straight_n) v(xdut.xmacro.cross_n) v(xdut.xmacro.straight_p) v(xdut.xmacro.cross_p)
run

* HELD, THEN TOGGLING
* The held window ends before chop starts. Each edge of chop moves a few fC through the gates of
* the clock's input devices to avdd and back at the next edge, so the toggling window holds
* exactly ten periods from a falling edge, and the 10 ns step limit keeps those pulses resolved.
meas tran idd_held_avg avg i(Vdd) from=20u to=30u
meas tran idd_avg avg i(Vdd) from=31.5u to=51.5u
meas tran idd_first avg i(Vdd) from=31.5u to=41.5u
meas tran idd_second avg i(Vdd) from=41.5u to=51.5u
let idd_held_na = -1e9 * idd_held_avg
let idd_off_na = -1e9 * idd_avg
let idd_drift_na = 1e9 * abs(idd_first - idd_second)
echo "idd_held_na = $&idd_held_na"
echo "idd_off_na = $&idd_off_na"
echo "idd_drift_na = $&idd_drift_na"

* PHASE LINES AT REST
* With en low the lines hold the crossed state, so the largest swing of any line while chop
* toggles shows that the clock does not follow it.
let swing_mv = 0
foreach line straight_n cross_n straight_p cross_p
  meas tran line_max max v(xdut.xmacro.$line) from=31.5u to=51.5u
  meas tran line_min min v(xdut.xmacro.$line) from=31.5u to=51.5u
  let swing = 1000 * (line_max - line_min)
  if swing > swing_mv
    let swing_mv = swing
  end
  unlet line_max line_min
end
meas tran outp_off find v(outp) at=51.5u
meas tran outn_off find v(outn) at=51.5u
echo "line_swing_mv = $&swing_mv"
echo "outp_off = $&outp_off"
echo "outn_off = $&outn_off"

* SAME WINDOW WITH CHOP HELD
* The current is read before it settles and still moves between the halves of the toggling
* window, so the clock's share is read against a second run with chop held low throughout,
* over the same window. With en low bias_gen's iref line floats: the sign-off options' shunts
* hold it near avss, and without them it floats up and XM3 conducts from vbpc's pull-up.
set idd_toggling = "$&idd_avg"
alterparam chopping=0
reset
run
meas tran idd_still avg i(Vdd) from=31.5u to=51.5u
let clock_na = -1e9 * ($idd_toggling - idd_still)
echo "clock_na = $&clock_na"
.endc
.end
