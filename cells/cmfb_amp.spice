.subckt cmfb_amp avdd avss outp outn vocm cmc vbcm

* SENSE RESISTORS
XR1 outp sp1 avss rppd w=0.5u l=1000u                     ; 9 x 514 kOhm, 4.6 MOhm a side
XR2 sp1 sp2 avss rppd w=0.5u l=1000u
XR3 sp2 sp3 avss rppd w=0.5u l=1000u
XR4 sp3 sp4 avss rppd w=0.5u l=1000u
XR5 sp4 sp5 avss rppd w=0.5u l=1000u
XR6 sp5 sp6 avss rppd w=0.5u l=1000u
XR7 sp6 sp7 avss rppd w=0.5u l=1000u
XR8 sp7 sp8 avss rppd w=0.5u l=1000u
XR9 sp8 sense avss rppd w=0.5u l=1000u
XR10 outn sn1 avss rppd w=0.5u l=1000u                    ; 9 x 514 kOhm, 4.6 MOhm a side
XR11 sn1 sn2 avss rppd w=0.5u l=1000u
XR12 sn2 sn3 avss rppd w=0.5u l=1000u
XR13 sn3 sn4 avss rppd w=0.5u l=1000u
XR14 sn4 sn5 avss rppd w=0.5u l=1000u
XR15 sn5 sn6 avss rppd w=0.5u l=1000u
XR16 sn6 sn7 avss rppd w=0.5u l=1000u
XR17 sn7 sn8 avss rppd w=0.5u l=1000u
XR18 sn8 sense avss rppd w=0.5u l=1000u

* BYPASS
XC1 outp sense cap_cmim w=25.5u l=25.5u                   ; 1 pF
XC2 outn sense cap_cmim w=25.5u l=25.5u                   ; 1 pF

* ERROR AMPLIFIER
* Half of the current feeds the cmc diode directly, so the diode's gm is raised and the
* pair's gm lowered. That moves the cmc pole up and the loop's crossing down.
XM1 ctail vbcm avdd avdd sg13_hv_pmos w=40u l=2u ng=2     ; 20 uA tail, low overdrive for headroom
XM2 dump sense ctail ctail sg13_hv_pmos w=30u l=2u ng=2   ; 10 uA
XM3 cmc vocm ctail ctail sg13_hv_pmos w=30u l=2u ng=2     ; 10 uA
XM4 cmc vbcm avdd avdd sg13_hv_pmos w=40u l=2u ng=2       ; 20 uA fixed share of the cmc diode
XM5 dump dump avss avss sg13_hv_nmos w=6.9u l=4u ng=1     ; same Vgs as XM6 at 10 uA
XM6 cmc cmc avss avss sg13_hv_nmos w=20.8u l=4u ng=2      ; sink density at 30 uA

* WIRE LOADS
xwire_sense sense avss cparasitic c=10f
.ends cmfb_amp
