.subckt ref_amp avdd avss da db pg ng

* TAIL BIAS FROM THE NMOS GATE LINE
xmna bias ng avss avss sg13_hv_nmos w=0.52u l=6u          ; 1 uA
xmpd bias bias avdd avdd sg13_hv_pmos w=2u l=4u
xmpt tailbias bias avdd avdd sg13_hv_pmos w=2u l=4u
xmnt tailbias tailbias avss avss sg13_hv_nmos w=8u l=4u   ; low overdrive for tail headroom
xmtail tail tailbias avss avss sg13_hv_nmos w=8u l=4u

* PAIR AND LOAD
xmi1 mirror db tail avss sg13_hv_nmos w=1u l=8u ng=2        ; two units of the common-centroid quad
xmi2 pg da tail avss sg13_hv_nmos w=1u l=8u ng=2
xml1 mirror mirror avdd avdd sg13_hv_pmos w=2.4u l=4u       ; same overdrive as the mirror on pg
xml2 pg mirror avdd avdd sg13_hv_pmos w=2.4u l=4u
.ends ref_amp
