.include pga_network.inc

.param t_reset=40u t_gap=20n t_settle=500n t_hold=1.5u t_rearm=2u
.param t_step1={t_reset+t_gap}
.param t_reset2={t_reset+t_hold}
.param t_open2={t_reset2+t_rearm}
.param t_step2={t_open2+t_gap}
.csparam t_reset={t_reset}
.csparam t_step1={t_step1}
.csparam t_open2={t_open2}
.csparam t_step2={t_step2}
.csparam t_settle={t_settle}

* CLOCKS WITH 2 NS EDGES
Vrst rst 0 pwl(0 0 5u {vdd} {t_reset} {vdd} {t_reset+2n} 0 {t_reset2} 0 {t_reset2+2n} {vdd} {t_open2} {vdd} {t_open2+2n} 0)
Vrstb rstb 0 pwl(0 0 {t_reset} 0 {t_reset+2n} {vdd} {t_reset2} {vdd} {t_reset2+2n} 0 {t_open2} 0 {t_open2+2n} {vdd})

* DIFFERENTIAL INPUT STEPS
Vinp inp_source 0 pwl(0 {vicm} {t_step1} {vicm} {t_step1+5n} {vicm+vstep/2} {t_reset2+100n} {vicm+vstep/2} {t_reset2+105n} {vicm} {t_step2} {vicm} {t_step2+5n} {vicm-vstep/2})
Vinn inn_source 0 pwl(0 {vicm} {t_step1} {vicm} {t_step1+5n} {vicm-vstep/2} {t_reset2+100n} {vicm-vstep/2} {t_reset2+105n} {vicm} {t_step2} {vicm} {t_step2+5n} {vicm+vstep/2})

* MACRO
xdut avdd avss gp gn outp outn vocm en trim4 trim3 trim2 trim1 trim0 itest purediff_ota

.options method=gear reltol=1e-4
.tran 2n {t_step2+1.2u} 0 10n uic
