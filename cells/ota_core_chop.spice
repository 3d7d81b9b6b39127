.subckt ota_core_chop avdd avss inp inn outp outn vbp vbpc vbnc vbn cmc straight_n cross_n straight_p cross_p

* INPUT CHOPPER
* NMOS only, since at vicm 1.2 V and 2.7 V a PMOS switch has less drive than its threshold.
* Its on-resistance adds 8kT*Ron of differential noise at the input, and its junctions add
* to each summing node, which raises the stage's noise gain.
XS1 inp straight_n ga avss sg13_hv_nmos w=40u l=0.45u ng=4  ; about 100 Ohm at ss_cold, 2.7 V, vicm 1.2 V
XS2 inn straight_n gb avss sg13_hv_nmos w=40u l=0.45u ng=4
XS3 inp cross_n gb avss sg13_hv_nmos w=40u l=0.45u ng=4
XS4 inn cross_n ga avss sg13_hv_nmos w=40u l=0.45u ng=4

* TAIL AND INPUT PAIR
XM1 tail vbp avdd avdd sg13_hv_pmos w=224u l=2u ng=14     ; 272 uA, 4 x top source
XM2 folda ga tail tail sg13_hv_pmos w=400u l=0.8u ng=16   ; flicker 320 um2, gm 1.62 mS at 136 uA
XM3 foldb gb tail tail sg13_hv_pmos w=400u l=0.8u ng=16   ; flicker 320 um2, gm 1.62 mS at 136 uA

* NMOS SINKS
XM4 folda vbn avss avss sg13_hv_nmos w=85.6u l=4u ng=4    ; fixed half, 123 uA, 0.36 V overdrive, 342 um2
XM5 folda cmc avss avss sg13_hv_nmos w=58.4u l=4u ng=4    ; CMFB half, 81 uA, 234 um2
XM6 foldb vbn avss avss sg13_hv_nmos w=85.6u l=4u ng=4    ; fixed half, 123 uA, 0.36 V overdrive, 342 um2
XM7 foldb cmc avss avss sg13_hv_nmos w=58.4u l=4u ng=4    ; CMFB half, 81 uA, 234 um2

* FOLDING CHOPPER
* Demodulates the signal and modulates the errors of the pair and of both sink halves. The
* folding nodes sit near 0.5 V, so NMOS switches have over 2 V of drive.
XS5 folda straight_n srcn avss sg13_hv_nmos w=20u l=0.45u ng=2  ; small against 1/gm of the cascode
XS6 foldb straight_n srcp avss sg13_hv_nmos w=20u l=0.45u ng=2
XS7 folda cross_n srcp avss sg13_hv_nmos w=20u l=0.45u ng=2
XS8 foldb cross_n srcn avss sg13_hv_nmos w=20u l=0.45u ng=2

* NMOS CASCODES
XM8 outn vbnc srcn avss sg13_hv_nmos w=56u l=1u ng=4      ; 68 uA, 0.15 V overdrive
XM9 outp vbnc srcp avss sg13_hv_nmos w=56u l=1u ng=4      ; 68 uA, 0.15 V overdrive

* PMOS CASCODES
XM10 outn vbpc casn casn sg13_hv_pmos w=140u l=1u ng=14  ; 68 uA, 0.15 V overdrive
XM11 outp vbpc casp casp sg13_hv_pmos w=140u l=1u ng=14  ; 68 uA, 0.15 V overdrive

* TOP CHOPPER
* Modulates the errors of the top sources. Their drains sit about 0.7 V under avdd, so PMOS.
XS9 topa straight_p casn avdd sg13_hv_pmos w=40u l=0.4u ng=4   ; small against 1/gm of the cascode
XS10 topb straight_p casp avdd sg13_hv_pmos w=40u l=0.4u ng=4
XS11 topa cross_p casp avdd sg13_hv_pmos w=40u l=0.4u ng=4
XS12 topb cross_p casn avdd sg13_hv_pmos w=40u l=0.4u ng=4

* TOP SOURCES
XM12 topa vbp avdd avdd sg13_hv_pmos w=56u l=2u ng=7      ; 68 uA, flicker 112 um2, 0.4 V overdrive
XM13 topb vbp avdd avdd sg13_hv_pmos w=56u l=2u ng=7      ; 68 uA, flicker 112 um2, 0.4 V overdrive

.ends ota_core_chop
