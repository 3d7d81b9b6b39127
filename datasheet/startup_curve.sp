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

.save v(avdd) v(outp) v(outn)
.save @n.xdut.xmacro.xref.xm2a.nsg13_hv_nmos[ids] @n.xdut.xmacro.xref.xm2b.nsg13_hv_nmos[ids] @n.xdut.xmacro.xref.xm2c.nsg13_hv_nmos[ids] @n.xdut.xmacro.xref.xm2d.nsg13_hv_nmos[ids]
.save @n.xdut.xmacro.xref.xmpi.nsg13_hv_pmos[ids]

.control
tran 20n 40u 0 50n uic
let iref_ua = (@n.xdut.xmacro.xref.xm2a.nsg13_hv_nmos[ids]+@n.xdut.xmacro.xref.xm2b.nsg13_hv_nmos[ids]+@n.xdut.xmacro.xref.xm2c.nsg13_hv_nmos[ids]+@n.xdut.xmacro.xref.xm2d.nsg13_hv_nmos[ids])*1e6
let inject_ua = abs(@n.xdut.xmacro.xref.xmpi.nsg13_hv_pmos[ids])*1e6
let vcm = (v(outp) + v(outn))/2
meas tran iref_end_ua find iref_ua at=40u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(avdd) iref_ua inject_ua vcm
.endc
.end
