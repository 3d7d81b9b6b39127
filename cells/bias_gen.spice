.subckt bias_gen avdd avss iref vbp vbpc vbnc vbn vbcm

* REFERENCE DIODE
XM1 nref iref avss avss sg13_hv_nmos w=5.2u l=3u ng=1     ; sink density at 10 uA
XM2 iref vbnc nref avss sg13_hv_nmos w=8u l=1u ng=1       ; NMOS cascode density
XR1 iref vbn avss rppd w=0.5u l=100u                      ; gate line filter, 50 kOhm

* PMOS SOURCE LINE
XM3 vbp iref avss avss sg13_hv_nmos w=5.2u l=3u ng=1      ; 10 uA
XM4 psrc vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1        ; top source density
XM5 vbp vbpc psrc psrc sg13_hv_pmos w=20u l=1u ng=2       ; PMOS cascode density

* PMOS CASCODE LINE
XM6 vbpc iref avss avss sg13_hv_nmos w=5.2u l=3u ng=1     ; 10 uA
XM7 vbpc vbpc avdd avdd sg13_hv_pmos w=2u l=2u ng=1       ; sets top source Vds near 0.55 V

* NMOS CASCODE LINE
XM8 vbnc vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=1        ; 10 uA
XM9 vbnc vbnc avss avss sg13_hv_nmos w=1u l=3u ng=1       ; sets sink Vds near 0.55 V

* CMFB TAIL LINE
XM10 vbcm iref avss avss sg13_hv_nmos w=5.2u l=3u ng=1    ; 10 uA
XM11 vbcm vbcm avdd avdd sg13_hv_pmos w=20u l=2u ng=1     ; quarter of the CMFB tail
.ends bias_gen
