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
