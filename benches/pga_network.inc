.param vicm=0.9 vocm=1.35 vstep=0.5

* TRANSMISSION-GATE SWITCH
* The bench's own reset switch, drawn from the kit's hv devices as the next stage would be.
.subckt reset_switch a b on off avss avdd
XMN a on b avss sg13_hv_nmos w=4u l=0.45u
XMP a off b avdd sg13_hv_pmos w=8u l=0.4u
.ends reset_switch

* UNIT CAPACITOR
* Every capacitor is built from this 1 pF cap_cmim, so the gain of two is a count of units.
.subckt unit_cap plus minus
XC1 plus minus cap_cmim w=25.75u l=25.75u
.ends unit_cap

* SUPPLY AND STATIC PINS
* The supply ramps from zero, so the reference starts itself as it would on the chip.
Vdd avdd_source 0 pwl(0 0 5u {vdd})
Rdd avdd_source avdd 1
Vss avss 0 0
Ren avdd en 10k
Rtrim4 avdd trim4 10k
Rtrim3 trim3 avss 10k
Rtrim2 trim2 avss 10k
Rtrim1 trim1 avss 10k
Rtrim0 trim0 avss 10k
Vocm vocm_source 0 {vocm}
Rocm vocm_source vocm 1k
Vicm vicm_source 0 {vicm}
Ricm vicm_source vicm_node 100

* INPUT SOURCE RESISTANCE
Rinp inp_source vinp 100
Rinn inn_source vinn 100

* SAMPLING AND FEEDBACK CAPACITORS
xcs_p1 vinp gn unit_cap
xcs_p2 vinp gn unit_cap
xcs_n1 vinn gp unit_cap
xcs_n2 vinn gp unit_cap
xcf_p gn outp unit_cap
xcf_n gp outn unit_cap

* RESET SWITCHES
xsw_gn gn vicm_node rst rstb avss avdd reset_switch
xsw_gp gp vicm_node rst rstb avss avdd reset_switch
xsw_outp outp vocm_source rst rstb avss avdd reset_switch
xsw_outn outn vocm_source rst rstb avss avdd reset_switch

* ADC SAMPLING LOAD, 2 PF EACH
xload_p1 outp avss unit_cap
xload_p2 outp avss unit_cap
xload_n1 outn avss unit_cap
xload_n2 outn avss unit_cap
