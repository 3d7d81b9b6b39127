.subckt chop_clock avdd avss en chop straight_n cross_n straight_p cross_p

* ENABLE GATE
* chop_b is chop NANDed with en, and chop_on its inverse, so with en low the lines rest in the
* crossed state whatever chop does. The chop device of the NAND's series pair sits at avss and
* the en device at chop_b: with en low a toggling chop then swings only the node between them,
* which stays at avss, and no edge draws charge from avdd.
XM1 chop_b en avdd avdd sg13_hv_pmos w=2u l=0.4u
XM2 chop_b chop avdd avdd sg13_hv_pmos w=2u l=0.4u
XM3 chop_b en gate_mid avss sg13_hv_nmos w=2u l=0.45u     ; series pair, twice the inverter's width
XM4 gate_mid chop avss avss sg13_hv_nmos w=2u l=0.45u
XM5 chop_on chop_b avdd avdd sg13_hv_pmos w=2u l=0.4u     ; drives one NOR input pair only
XM6 chop_on chop_b avss avss sg13_hv_nmos w=1u l=0.45u

* NON-OVERLAPPING PAIR
* phase_s is high while chop is high and phase_x while it is low, and both are low for the
* gap delay around each edge. The NMOS lines are the inverse of the other phase, so they
* overlap high, and the PMOS lines are the other phase buffered, so they overlap low. Every
* switch of CH2 and CH3 then makes before it breaks, and no folding or top node floats.
XM7 phase_s_mid chop_b avdd avdd sg13_hv_pmos w=4u l=0.4u       ; series pair, twice the inverter's width
XM8 phase_s x_delay phase_s_mid avdd sg13_hv_pmos w=4u l=0.4u
XM9 phase_s chop_b avss avss sg13_hv_nmos w=1u l=0.45u
XM10 phase_s x_delay avss avss sg13_hv_nmos w=1u l=0.45u
XM11 phase_x_mid chop_on avdd avdd sg13_hv_pmos w=4u l=0.4u        ; series pair, twice the inverter's width
XM12 phase_x s_delay phase_x_mid avdd sg13_hv_pmos w=4u l=0.4u
XM13 phase_x chop_on avss avss sg13_hv_nmos w=1u l=0.45u
XM14 phase_x s_delay avss avss sg13_hv_nmos w=1u l=0.45u

* GAP DELAYS
* The long channels set the gap, about 4 ns at tt and 3 ns at ff_cold, several times the
* lines' edges at every corner.
XM15 s_inverted phase_s avdd avdd sg13_hv_pmos w=2u l=4u
XM16 s_inverted phase_s avss avss sg13_hv_nmos w=1u l=4u
XM17 s_delay s_inverted avdd avdd sg13_hv_pmos w=2u l=4u
XM18 s_delay s_inverted avss avss sg13_hv_nmos w=1u l=4u
XM19 x_inverted phase_x avdd avdd sg13_hv_pmos w=2u l=4u
XM20 x_inverted phase_x avss avss sg13_hv_nmos w=1u l=4u
XM21 x_delay x_inverted avdd avdd sg13_hv_pmos w=2u l=4u
XM22 x_delay x_inverted avss avss sg13_hv_nmos w=1u l=4u

* NMOS PHASE DRIVERS
XM23 straight_n phase_x avdd avdd sg13_hv_pmos w=8u l=0.4u     ; 0.34 pF of CH1, CH2 and wire, 0.8 ns edge at tt
XM24 straight_n phase_x avss avss sg13_hv_nmos w=3u l=0.45u    ; falling edge matched to the rising one
XM25 cross_n phase_s avdd avdd sg13_hv_pmos w=8u l=0.4u
XM26 cross_n phase_s avss avss sg13_hv_nmos w=3u l=0.45u

* PMOS PHASE DRIVERS
XM27 x_buffer phase_x avdd avdd sg13_hv_pmos w=2u l=0.4u       ; a fourth of the driver's gate
XM28 x_buffer phase_x avss avss sg13_hv_nmos w=1u l=0.45u
XM29 straight_p x_buffer avdd avdd sg13_hv_pmos w=5u l=0.4u    ; 0.21 pF of CH3 and wire, edges as the NMOS lines
XM30 straight_p x_buffer avss avss sg13_hv_nmos w=2u l=0.45u
XM31 s_buffer phase_s avdd avdd sg13_hv_pmos w=2u l=0.4u
XM32 s_buffer phase_s avss avss sg13_hv_nmos w=1u l=0.45u
XM33 cross_p s_buffer avdd avdd sg13_hv_pmos w=5u l=0.4u
XM34 cross_p s_buffer avss avss sg13_hv_nmos w=2u l=0.45u
.ends chop_clock
