.subckt ota_core avdd avss inp inn outp outn vbp vbpc vbnc vbn cmc

* TAIL AND INPUT PAIR
XM1 tail vbp avdd avdd sg13_hv_pmos w=224u l=2u ng=14     ; 272 uA, 4 x top source
XM2 foldn inp tail tail sg13_hv_pmos w=400u l=0.8u ng=16  ; flicker 320 um2, gm 1.62 mS at 136 uA
XM3 foldp inn tail tail sg13_hv_pmos w=400u l=0.8u ng=16  ; flicker 320 um2, gm 1.62 mS at 136 uA

* NMOS SINKS
* The CMFB half grows with the sink current. Kept at the old 45 um it left the output common
* mode 55 mV off in one mismatch sample, because the loop then has less gm to correct with.
XM4 foldn vbn avss avss sg13_hv_nmos w=85.6u l=4u ng=4    ; fixed half, 123 uA, 0.36 V overdrive, 342 um2
XM5 foldn cmc avss avss sg13_hv_nmos w=58.4u l=4u ng=4    ; CMFB half, 81 uA, 234 um2
XM6 foldp vbn avss avss sg13_hv_nmos w=85.6u l=4u ng=4    ; fixed half, 123 uA, 0.36 V overdrive, 342 um2
XM7 foldp cmc avss avss sg13_hv_nmos w=58.4u l=4u ng=4    ; CMFB half, 81 uA, 234 um2

* NMOS CASCODES
XM8 outn vbnc foldn avss sg13_hv_nmos w=56u l=1u ng=4     ; 68 uA, 0.15 V overdrive
XM9 outp vbnc foldp avss sg13_hv_nmos w=56u l=1u ng=4     ; 68 uA, 0.15 V overdrive

* PMOS CASCODES
XM10 outn vbpc topn topn sg13_hv_pmos w=140u l=1u ng=14  ; 68 uA, 0.15 V overdrive
XM11 outp vbpc topp topp sg13_hv_pmos w=140u l=1u ng=14  ; 68 uA, 0.15 V overdrive

* TOP SOURCES
XM12 topn vbp avdd avdd sg13_hv_pmos w=56u l=2u ng=7      ; 68 uA, flicker 112 um2, 0.4 V overdrive
XM13 topp vbp avdd avdd sg13_hv_pmos w=56u l=2u ng=7      ; 68 uA, flicker 112 um2, 0.4 V overdrive

.ends ota_core
