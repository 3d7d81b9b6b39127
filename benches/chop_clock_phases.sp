purediff-ota chopped variant, overlap of the phase lines at four edges of chop

.param vicm=0.9 vocm=1.35

* CORE'S LINE CAPACITANCE
* The wire capacitance of each phase line inside ota_core_chop, beside its switches' gates:
* all that signoff extract of ota_core_chop puts on the line, on the layout of commit 4c22951.
.param c_straight_n=34.3f c_cross_n=34.9f c_straight_p=33.6f c_cross_p=34.9f

* SUPPLY AND STATIC PINS
* en high through 10k, trim code 16.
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

* 2 PF LOAD ON EACH OUTPUT
xloadp outp 0 cap_cmim w=36.5u l=36.5u
xloadn outn 0 cap_cmim w=36.5u l=36.5u

* MACRO
* Wired as in the variant's top, with the core's own line capacitance in place of the top's
* estimates, so that nothing else loads the lines. itest is open.
xref avdd 0 en da db pg ng rs iref itest bias_ref
xregulator avdd 0 da db pg ng ref_amp
xladder rs 0 trim4 trim3 trim2 trim1 trim0 trim_ladder
xbias avdd 0 en iref vbp vbpc vbnc vbn vbcm bias_gen
xcore avdd 0 inp inn outp outn vbp vbpc vbnc vbn cmc straight_n cross_n straight_p cross_p
+ ota_core_chop
xcmfb avdd 0 outp outn vocm cmc vbcm cmfb_amp
xclock avdd 0 en chop straight_n cross_n straight_p cross_p chop_clock
xline_straight_n straight_n 0 cparasitic c={c_straight_n}
xline_cross_n cross_n 0 cparasitic c={c_cross_n}
xline_straight_p straight_p 0 cparasitic c={c_straight_p}
xline_cross_p cross_p 0 cparasitic c={c_cross_p}

* CHOP THROUGH 1 KOHM WITH 2 NS EDGES
* Low through power-up, then four edges 1 us apart, the first one rising.
.param t_first=20u
Vchop chop_source 0 pulse(0 {vdd} {t_first+100n} 2n 2n 998n 2u)
Rchop chop_source chop 1k

.options method=gear reltol=1e-4
.tran 2n {t_first+4u} 0 10n uic

.control
save v(avdd) v(chop) v(straight_n) v(cross_n) v(straight_p) v(cross_p)
run

* OVERLAP AT EACH EDGE
* A pair's overlap is the time that both its lines are within 10% of the rail that turns
* their switches on. The settling time runs from chop crossing half of avdd to the last line
* at 90% of its swing.
let t_first = 20u
meas tran avdd_level find v(avdd) at=$&t_first
let high = 0.9 * avdd_level
let low = 0.1 * avdd_level
let half = 0.5 * avdd_level
let gaps_n = vector(4)
let gaps_p = vector(4)
let settles = vector(4)
let k = 0
while k < 4
  if k = 0 or k = 2
    set new_n = straight_n
    set old_n = cross_n
    set new_p = straight_p
    set old_p = cross_p
  else
    set new_n = cross_n
    set old_n = straight_n
    set new_p = cross_p
    set old_p = straight_p
  end
  let t_from = t_first + k * 1u + 99n
  let t_to = t_from + 100n
  meas tran chop_at when v(chop)=$&half cross=1 from=$&t_from to=$&t_to
  meas tran new_n_high when v($new_n)=$&high rise=1 from=$&t_from to=$&t_to
  meas tran old_n_high when v($old_n)=$&high fall=1 from=$&t_from to=$&t_to
  meas tran old_n_low when v($old_n)=$&low fall=1 from=$&t_from to=$&t_to
  meas tran new_p_low when v($new_p)=$&low fall=1 from=$&t_from to=$&t_to
  meas tran old_p_low when v($old_p)=$&low rise=1 from=$&t_from to=$&t_to
  meas tran old_p_high when v($old_p)=$&high rise=1 from=$&t_from to=$&t_to
  let gaps_n[k] = 1e9 * (old_n_high - new_n_high)
  let gaps_p[k] = 1e9 * (old_p_low - new_p_low)
  let finish = vector(4)
  let finish[0] = new_n_high
  let finish[1] = old_n_low
  let finish[2] = new_p_low
  let finish[3] = old_p_high
  let settles[k] = 1e9 * (vecmax(finish) - chop_at)
  unlet chop_at new_n_high old_n_high old_n_low new_p_low old_p_low old_p_high
  let k = k + 1
end
let gap_n_ns = vecmin(gaps_n)
let gap_p_ns = vecmin(gaps_p)
let settle_ns = vecmax(settles)
echo "gap_n_ns = $&gap_n_ns"
echo "gap_p_ns = $&gap_p_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
