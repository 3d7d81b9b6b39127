Reference start-up from two supply ramps and an enable edge, whole macro
.include ../cells/purediff_ota.spice

.param vdd=3.3 vicm=0.9 vocm=1.35

* SUPPLIES AND ENABLE
* The two power-up cases tie en to their own supply, as the always-on register does. Each en
* carries 100 fF of the chip's wire from that register. Without it, and with the transient's
* step at 200 ns, the slow ramp stopped at ss_cold on a time step too small at en_slow once
* bias_gen's pull-ups hung on en (note "Start-up deck on a time step at en_slow").
vfast avdd_fast 0 pwl(0 0 10u {vdd})
vslow avdd_slow 0 pwl(0 0 1m {vdd})
vfull avdd_enable 0 {vdd}
venable en_source 0 pwl(0 0 5u 0 5.01u {vdd})
renable en_source en_enable 1k
rfast avdd_fast en_fast 1k
rslow avdd_slow en_slow 1k
xwire_fast en_fast 0 cparasitic c=100f
xwire_slow en_slow 0 cparasitic c=100f
xwire_enable en_enable 0 cparasitic c=100f

* SHARED PINS
vocm vocm 0 {vocm}
vicm vicm 0 {vicm}

* FAST CASE
rtrim4_fast avdd_fast trim4_fast 10k
rtrim_fast trim_fast 0 10k
rinp_fast vicm inp_fast 100
rinn_fast vicm inn_fast 100
xloadp_fast outp_fast 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF
xloadn_fast outn_fast 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF
xdut_fast avdd_fast 0 inp_fast inn_fast outp_fast outn_fast vocm en_fast trim4_fast trim_fast trim_fast trim_fast trim_fast itest_fast purediff_ota

* SLOW CASE
rtrim4_slow avdd_slow trim4_slow 10k
rtrim_slow trim_slow 0 10k
rinp_slow vicm inp_slow 100
rinn_slow vicm inn_slow 100
xloadp_slow outp_slow 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF
xloadn_slow outn_slow 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF
xdut_slow avdd_slow 0 inp_slow inn_slow outp_slow outn_slow vocm en_slow trim4_slow trim_slow trim_slow trim_slow trim_slow itest_slow purediff_ota

* ENABLE CASE
rtrim4_enable avdd_enable trim4_enable 10k
rtrim_enable trim_enable 0 10k
rinp_enable vicm inp_enable 100
rinn_enable vicm inn_enable 100
xloadp_enable outp_enable 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF
xloadn_enable outn_enable 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF
xdut_enable avdd_enable 0 inp_enable inn_enable outp_enable outn_enable vocm en_enable trim4_enable trim_enable trim_enable trim_enable trim_enable itest_enable purediff_ota

* REPLICAS
* Device names inside bias_ref do not survive extraction, but its nets do. Each case copies
* terminal voltages from the macro onto bench devices of the same size, through controlled
* sources that load nothing, and reads the currents there:
* - the reference current, as four times a 5.2/6 um unit of the resistor branch;
* - the injector xmpi, on a copy of all four of its terminals, for the start-up waveform;
* - the injector's settled current, as the current that a copy of its enable switch xmpe
*   delivers into inject through vsw. The switch is the injector's only supply, so this
*   reading holds whatever drives the injector's gate, where the copy of xmpi would follow
*   sense. The copy's drain node carries the same simulator shunt as inject itself, and the
*   two cancel. The copy's gate sits on avss, where enb rests once the macro is enabled, so
*   the reading is taken at the end of the run only. A copy driven from enb made the ss_cold
*   run stop on a time step too small;
* - the injector's watched PMOS copy xmps.
e_db_fast rep_db_fast 0 xdut_fast.xmacro.db 0 1
e_ng_fast rep_ng_fast 0 xdut_fast.xmacro.ng 0 1
e_rs_fast rep_rs_fast 0 xdut_fast.xmacro.rs 0 1
e_pg_fast rep_pg_fast 0 xdut_fast.xmacro.pg 0 1
e_sense_fast rep_sense_fast 0 xdut_fast.xmacro.xref.sense 0 1
e_inject_fast rep_inject_fast 0 xdut_fast.xmacro.xref.inject 0 1
vsw_fast rep_inject_fast rep_switch_fast 0
xrep_ref_fast rep_db_fast rep_ng_fast rep_rs_fast 0 sg13_hv_nmos w=5.2u l=6u
xrep_inject_fast rep_ng_fast rep_sense_fast rep_inject_fast avdd_fast sg13_hv_pmos w=1u l=20u
xrep_switch_fast rep_switch_fast 0 avdd_fast avdd_fast sg13_hv_pmos w=1u l=0.5u
xrep_copy_fast rep_sense_fast rep_pg_fast avdd_fast avdd_fast sg13_hv_pmos w=6.5u l=8u

e_db_slow rep_db_slow 0 xdut_slow.xmacro.db 0 1
e_ng_slow rep_ng_slow 0 xdut_slow.xmacro.ng 0 1
e_rs_slow rep_rs_slow 0 xdut_slow.xmacro.rs 0 1
e_pg_slow rep_pg_slow 0 xdut_slow.xmacro.pg 0 1
e_sense_slow rep_sense_slow 0 xdut_slow.xmacro.xref.sense 0 1
e_inject_slow rep_inject_slow 0 xdut_slow.xmacro.xref.inject 0 1
vsw_slow rep_inject_slow rep_switch_slow 0
xrep_ref_slow rep_db_slow rep_ng_slow rep_rs_slow 0 sg13_hv_nmos w=5.2u l=6u
xrep_inject_slow rep_ng_slow rep_sense_slow rep_inject_slow avdd_slow sg13_hv_pmos w=1u l=20u
xrep_switch_slow rep_switch_slow 0 avdd_slow avdd_slow sg13_hv_pmos w=1u l=0.5u
xrep_copy_slow rep_sense_slow rep_pg_slow avdd_slow avdd_slow sg13_hv_pmos w=6.5u l=8u

e_db_enable rep_db_enable 0 xdut_enable.xmacro.db 0 1
e_ng_enable rep_ng_enable 0 xdut_enable.xmacro.ng 0 1
e_rs_enable rep_rs_enable 0 xdut_enable.xmacro.rs 0 1
e_pg_enable rep_pg_enable 0 xdut_enable.xmacro.pg 0 1
e_sense_enable rep_sense_enable 0 xdut_enable.xmacro.xref.sense 0 1
e_inject_enable rep_inject_enable 0 xdut_enable.xmacro.xref.inject 0 1
vsw_enable rep_inject_enable rep_switch_enable 0
xrep_ref_enable rep_db_enable rep_ng_enable rep_rs_enable 0 sg13_hv_nmos w=5.2u l=6u
xrep_inject_enable rep_ng_enable rep_sense_enable rep_inject_enable avdd_enable sg13_hv_pmos w=1u l=20u
xrep_switch_enable rep_switch_enable 0 avdd_enable avdd_enable sg13_hv_pmos w=1u l=0.5u
xrep_copy_enable rep_sense_enable rep_pg_enable avdd_enable avdd_enable sg13_hv_pmos w=6.5u l=8u

* PROBES
.save v(avdd_fast) v(avdd_slow) v(en_enable)
.save @n.xrep_ref_fast.nsg13_hv_nmos[ids] @n.xrep_inject_fast.nsg13_hv_pmos[ids] i(vsw_fast) @n.xrep_copy_fast.nsg13_hv_pmos[ids]
.save @n.xrep_ref_slow.nsg13_hv_nmos[ids] @n.xrep_inject_slow.nsg13_hv_pmos[ids] i(vsw_slow) @n.xrep_copy_slow.nsg13_hv_pmos[ids]
.save @n.xrep_ref_enable.nsg13_hv_nmos[ids] @n.xrep_inject_enable.nsg13_hv_pmos[ids] i(vsw_enable) @n.xrep_copy_enable.nsg13_hv_pmos[ids]

.control
tran 20n 1.05m 0 100n uic

* REFERENCE AND INJECTOR CURRENTS
let iref_fast = 4*@n.xrep_ref_fast.nsg13_hv_nmos[ids]
let inject_fast = abs(@n.xrep_inject_fast.nsg13_hv_pmos[ids])
let supply_fast = abs(i(vsw_fast))
let copy_fast_ua = abs(@n.xrep_copy_fast.nsg13_hv_pmos[ids])*1e6
let iref_slow = 4*@n.xrep_ref_slow.nsg13_hv_nmos[ids]
let inject_slow = abs(@n.xrep_inject_slow.nsg13_hv_pmos[ids])
let supply_slow = abs(i(vsw_slow))
let copy_slow_ua = abs(@n.xrep_copy_slow.nsg13_hv_pmos[ids])*1e6
let iref_enable = 4*@n.xrep_ref_enable.nsg13_hv_nmos[ids]
let inject_enable = abs(@n.xrep_inject_enable.nsg13_hv_pmos[ids])
let supply_enable = abs(i(vsw_enable))
let copy_enable_ua = abs(@n.xrep_copy_enable.nsg13_hv_pmos[ids])*1e6

* TIME ORIGINS
meas tran start_fast when v(avdd_fast)=2.7 rise=1
meas tran start_slow when v(avdd_slow)=2.7 rise=1
meas tran start_enable when v(en_enable)=1.65 rise=1

* FINAL VALUES
meas tran final_fast find iref_fast at=1.05m
meas tran inject_end_fast find supply_fast at=1.05m
meas tran final_slow find iref_slow at=1.05m
meas tran inject_end_slow find supply_slow at=1.05m
meas tran final_enable find iref_enable at=1.05m
meas tran inject_end_enable find supply_enable at=1.05m

* LAST EXIT FROM THE 1% BAND
let error_fast = abs(iref_fast/final_fast-1)
meas tran exit_fast when error_fast=0.01 cross=last
let error_slow = abs(iref_slow/final_slow-1)
meas tran exit_slow when error_slow=0.01 cross=last
let error_enable = abs(iref_enable/final_enable-1)
meas tran exit_enable when error_enable=0.01 cross=last

* INJECTOR RELEASE
* The PMOS copy's current as the injector falls through a tenth of its peak. Nothing is
* computed from these, because they fail when the injector never lets go.
meas tran inject_peak_fast max inject_fast
meas tran release_copy_fast_ua find copy_fast_ua when inject_fast=0.1*inject_peak_fast fall=last
meas tran inject_peak_slow max inject_slow
meas tran release_copy_slow_ua find copy_slow_ua when inject_slow=0.1*inject_peak_slow fall=last
meas tran inject_peak_enable max inject_enable
meas tran release_copy_enable_ua find copy_enable_ua when inject_enable=0.1*inject_peak_enable fall=last

* FIGURES
* A case that ends away from the other two never reached the operating point, so the
* whole run length is reported for it.
let settle = vector(3)
let settle[0] = exit_fast - start_fast
let settle[1] = exit_slow - start_slow
let settle[2] = exit_enable - start_enable
let finals = vector(3)
let finals[0] = final_fast
let finals[1] = final_slow
let finals[2] = final_enable
let middle = mean(finals)
let spread = vecmax(abs(finals/middle-1))
let settle_us = vecmax(settle)*1e6
if settle_us < 0
  let settle_us = 0
end
if spread > 0.01
  let settle_us = 1050
end
let shares = vector(3)
let shares[0] = inject_end_fast/final_fast
let shares[1] = inject_end_slow/final_slow
let shares[2] = inject_end_enable/final_enable
let inject_pct = vecmax(shares)*100
let iref_ua = final_enable*1e6
echo "settle_us = $&settle_us"
echo "inject_pct = $&inject_pct"
echo "iref_ua = $&iref_ua"
.endc
.end
