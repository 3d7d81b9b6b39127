purediff-ota reference start-up from a 10 us supply ramp, for the datasheet plot
.include ../cells/purediff_ota.spice

.param vicm=0.9 vocm=1.35

* SUPPLY AND STATIC PINS
* en is tied to the supply through 1k, as the always-on register holds it.
vdd avdd 0 pwl(0 0 10u {vdd})
ren avdd en 1k
rtrim4 avdd trim4 10k
rtrim trim 0 10k
vocm vocm 0 {vocm}
vicm vicm 0 {vicm}
rinp vicm inp 100
rinn vicm inn 100
xloadp outp 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF
xloadn outn 0 cap_cmim w=36.4u l=36.4u                 ; 2 pF

* MACRO, ITEST OPEN AS IN USE
xdut avdd 0 inp inn outp outn vocm en trim4 trim trim trim trim itest purediff_ota

* REPLICAS
* bias_ref runs extracted, where its devices are renamed, so the currents are read as in the
* startup testbench: bench copies of one unit of the resistor branch and of the injector xmpi
* take their terminal voltages from the macro's nets through sources that load nothing.
e_db rep_db 0 xdut.xmacro.db 0 1
e_ng rep_ng 0 xdut.xmacro.ng 0 1
e_rs rep_rs 0 xdut.xmacro.rs 0 1
e_sense rep_sense 0 xdut.xmacro.xref.sense 0 1
e_inject rep_inject 0 xdut.xmacro.xref.inject 0 1
xrep_ref rep_db rep_ng rep_rs 0 sg13_hv_nmos w=5.2u l=6u
xrep_inject rep_ng rep_sense rep_inject avdd sg13_hv_pmos w=1u l=20u

.save v(avdd) v(outp) v(outn)
.save @n.xrep_ref.nsg13_hv_nmos[ids] @n.xrep_inject.nsg13_hv_pmos[ids]

.control
tran 20n 40u 0 50n uic
let iref_ua = 4*@n.xrep_ref.nsg13_hv_nmos[ids]*1e6
let inject_ua = abs(@n.xrep_inject.nsg13_hv_pmos[ids])*1e6
let vcm = (v(outp) + v(outn))/2
meas tran iref_end_ua find iref_ua at=40u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(avdd) iref_ua inject_ua vcm
.endc
.end
