.subckt cmfb_amp avdd avss outp outn vocm cmc vbcm

* SENSE RESISTORS
* Each string carries about 0.38 pF to the substrate in the kit's model, so the common-mode
* path to the sense node is an RC line. The bypass must swamp that capacitance, or the loop
* settles with a slow pole-zero doublet that cmfb_pm cannot see. A longer string adds gain
* (the gain cannot pass gm x Rsense) but also capacitance, so the string is kept at 2 MOhm.
XR1 outp sp1 avss rppd w=0.5u l=100u b=9 ps=0.18u   ; 518 kOhm, 10 legs, one of 4 a side
XR2 sp1 sp2 avss rppd w=0.5u l=100u b=9 ps=0.18u
XR3 sp2 sp3 avss rppd w=0.5u l=100u b=9 ps=0.18u
XR4 sp3 sense avss rppd w=0.5u l=100u b=9 ps=0.18u  ; 2.07 MOhm a side, 65 dB gain at tt
XR5 outn sn1 avss rppd w=0.5u l=100u b=9 ps=0.18u   ; mirror of XR1 to XR4
XR6 sn1 sn2 avss rppd w=0.5u l=100u b=9 ps=0.18u
XR7 sn2 sn3 avss rppd w=0.5u l=100u b=9 ps=0.18u
XR8 sn3 sense avss rppd w=0.5u l=100u b=9 ps=0.18u

* BYPASS
* The top plate faces the sense node, so the bottom plate's load to the substrate falls on
* the driven output. Each bypass also loads its output differentially, which sets the UGF.
XC1 sense outp cap_cmim w=49u l=49u                 ; 3.6 pF, ten times the string's capacitance
XC2 sense outn cap_cmim w=49u l=49u                 ; 3.6 pF

* ERROR AMPLIFIER
* Half of the current feeds the cmc diode directly, so the diode's gm is raised and the
* pair's gm lowered. That moves the cmc pole up and the loop's crossing down.
XM1 ctail vbcm avdd avdd sg13_hv_pmos w=40u l=2u ng=2     ; 20 uA tail, low overdrive for headroom
XM2 dump sense ctail ctail sg13_hv_pmos w=30u l=2u ng=2   ; 10 uA
XM3 cmc vocm ctail ctail sg13_hv_pmos w=30u l=2u ng=2     ; 10 uA
XM4 cmc vbcm avdd avdd sg13_hv_pmos w=40u l=2u ng=2       ; 20 uA fixed share of the cmc diode
XM5 dump dump avss avss sg13_hv_nmos w=6.9u l=4u ng=1     ; same Vgs as XM6 at 10 uA
XM6 cmc cmc avss avss sg13_hv_nmos w=20.8u l=4u ng=2      ; sink density at 30 uA
.ends cmfb_amp
