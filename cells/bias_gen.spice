.subckt bias_gen avdd avss en iref vbp vbpc vbnc vbn vbcm

* REFERENCE DIODE
XM1 nref iref avss avss sg13_hv_nmos w=6.9u l=4u ng=1     ; sink density at 10 uA
XM2 iref vbnc nref avss sg13_hv_nmos w=8u l=1u ng=1       ; NMOS cascode density
XR1 iref vbn avss rppd w=0.5u l=100u                      ; gate line filter, 50 kOhm

* CASCODE LINES
* Both are fed from uncascoded copies of iref so that the cascoded branches below
* can never hold each other off at power-up.
XM3 vbpc iref avss avss sg13_hv_nmos w=6.9u l=4u ng=1     ; 10 uA
XM4 vbpc vbpc avdd avdd sg13_hv_pmos w=2u l=2u ng=1       ; sets top source Vds near 0.7 V
XM5 vbnc vbpc avdd avdd sg13_hv_pmos w=2u l=2u ng=1       ; 10 uA, copy of XM4
XM6 vbnc vbnc avss avss sg13_hv_nmos w=1u l=3u ng=1       ; sets sink Vds near 0.5 V

* PMOS SOURCE LINE
* The line runs at four times iref. Its diode sets the tail and both top sources, so its
* mismatch moves the output common mode, and at 16 um2 it gave 18.7 mV sigma of that.
XM7 nbp iref avss avss sg13_hv_nmos w=27.6u l=4u ng=4     ; 40 uA, four copies of XM1
XM8 vbp vbnc nbp avss sg13_hv_nmos w=32u l=1u ng=4        ; holds XM7 at the sink Vds
XM9 pbp vbp avdd avdd sg13_hv_pmos w=32u l=2u ng=4        ; top source density, 64 um2
XM10 vbp vbpc pbp pbp sg13_hv_pmos w=80u l=1u ng=8        ; PMOS cascode density

* CMFB TAIL LINE
XM11 nbcm iref avss avss sg13_hv_nmos w=6.9u l=4u ng=1    ; 10 uA
XM12 vbcm vbnc nbcm avss sg13_hv_nmos w=8u l=1u ng=1      ; holds XM11 at the sink Vds
XM13 vbcm vbcm avdd avdd sg13_hv_pmos w=20u l=2u ng=1     ; half the CMFB tail

* STANDBY PULL-UPS
* With en low the reference stops and nothing else drives the lines, which the gate
* capacitance of the core's sources would hold near their running level for milliseconds.
* Each PMOS gate line is held at avdd instead, so every PMOS source of the macro is off.
XM14 vbp en avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1       ; small, vbp at avdd 0.4 us after en falls
XM15 vbpc en avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1      ; same unit, 0.1 us on vbpc
XM16 vbcm en avdd avdd sg13_hv_pmos w=0.5u l=1u ng=1      ; same unit, 0.1 us on vbcm
.ends bias_gen
