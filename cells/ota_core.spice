.subckt ota_core avdd avss inp inn outp outn vbp vbpc vbnc vbn cmc

* TAIL AND INPUT PAIR
XM1 tail vbp avdd avdd sg13_hv_pmos w=128u l=2u ng=16     ; 160 uA, 3.2 x top source
XM2 foldn inp tail tail sg13_hv_pmos w=300u l=0.8u ng=16  ; flicker 240 um2, gm 1 mS at 80 uA
XM3 foldp inn tail tail sg13_hv_pmos w=300u l=0.8u ng=16  ; flicker 240 um2, gm 1 mS at 80 uA

* NMOS SINKS
XM4 foldn vbn avss avss sg13_hv_nmos w=45u l=4u ng=4      ; fixed half, 0.35 V overdrive, 180 um2
XM5 foldn cmc avss avss sg13_hv_nmos w=45u l=4u ng=4      ; CMFB half, 180 um2
XM6 foldp vbn avss avss sg13_hv_nmos w=45u l=4u ng=4      ; fixed half, 0.35 V overdrive, 180 um2
XM7 foldp cmc avss avss sg13_hv_nmos w=45u l=4u ng=4      ; CMFB half, 180 um2

* NMOS CASCODES
XM8 outn vbnc foldn avss sg13_hv_nmos w=40u l=1u ng=4     ; 50 uA, 0.15 V overdrive
XM9 outp vbnc foldp avss sg13_hv_nmos w=40u l=1u ng=4     ; 50 uA, 0.15 V overdrive

* PMOS CASCODES
XM10 outn vbpc topn topn sg13_hv_pmos w=100u l=1u ng=8    ; 50 uA, 0.15 V overdrive
XM11 outp vbpc topp topp sg13_hv_pmos w=100u l=1u ng=8    ; 50 uA, 0.15 V overdrive

* TOP SOURCES
XM12 topn vbp avdd avdd sg13_hv_pmos w=40u l=2u ng=5      ; flicker 80 um2, 0.4 V overdrive
XM13 topp vbp avdd avdd sg13_hv_pmos w=40u l=2u ng=5      ; flicker 80 um2, 0.4 V overdrive

.ends ota_core
