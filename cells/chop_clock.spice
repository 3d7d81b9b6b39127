.subckt chop_clock avdd avss chop straight_n cross_n straight_p cross_p

* INPUT INVERTER
XM1 chop_b chop avdd avdd sg13_hv_pmos w=2u l=0.4u     ; drives one NOR input pair only
XM2 chop_b chop avss avss sg13_hv_nmos w=1u l=0.45u

* NON-OVERLAPPING PAIR
* phase_s is high while chop is high and phase_x while it is low, and both are low for the
* gap delay around each edge. The NMOS lines are the inverse of the other phase, so they
* overlap high, and the PMOS lines are the other phase buffered, so they overlap low. Every
* switch of CH2 and CH3 then makes before it breaks, and no folding or top node floats.
XM3 phase_s_mid chop_b avdd avdd sg13_hv_pmos w=4u l=0.4u       ; series pair, twice the inverter's width
XM4 phase_s x_delay phase_s_mid avdd sg13_hv_pmos w=4u l=0.4u
XM5 phase_s chop_b avss avss sg13_hv_nmos w=1u l=0.45u
XM6 phase_s x_delay avss avss sg13_hv_nmos w=1u l=0.45u
XM7 phase_x_mid chop avdd avdd sg13_hv_pmos w=4u l=0.4u        ; series pair, twice the inverter's width
XM8 phase_x s_delay phase_x_mid avdd sg13_hv_pmos w=4u l=0.4u
XM9 phase_x chop avss avss sg13_hv_nmos w=1u l=0.45u
XM10 phase_x s_delay avss avss sg13_hv_nmos w=1u l=0.45u

* GAP DELAYS
* The long channels set the gap, about 4 ns at tt and 3 ns at ff_cold, several times the
* lines' edges at every corner.
XM11 s_inverted phase_s avdd avdd sg13_hv_pmos w=2u l=4u
XM12 s_inverted phase_s avss avss sg13_hv_nmos w=1u l=4u
XM13 s_delay s_inverted avdd avdd sg13_hv_pmos w=2u l=4u
XM14 s_delay s_inverted avss avss sg13_hv_nmos w=1u l=4u
XM15 x_inverted phase_x avdd avdd sg13_hv_pmos w=2u l=4u
XM16 x_inverted phase_x avss avss sg13_hv_nmos w=1u l=4u
XM17 x_delay x_inverted avdd avdd sg13_hv_pmos w=2u l=4u
XM18 x_delay x_inverted avss avss sg13_hv_nmos w=1u l=4u

* NMOS PHASE DRIVERS
XM19 straight_n phase_x avdd avdd sg13_hv_pmos w=8u l=0.4u     ; 0.34 pF of CH1, CH2 and wire, 0.8 ns edge at tt
XM20 straight_n phase_x avss avss sg13_hv_nmos w=3u l=0.45u    ; falling edge matched to the rising one
XM21 cross_n phase_s avdd avdd sg13_hv_pmos w=8u l=0.4u
XM22 cross_n phase_s avss avss sg13_hv_nmos w=3u l=0.45u

* PMOS PHASE DRIVERS
XM23 x_buffer phase_x avdd avdd sg13_hv_pmos w=2u l=0.4u       ; a fourth of the driver's gate
XM24 x_buffer phase_x avss avss sg13_hv_nmos w=1u l=0.45u
XM25 straight_p x_buffer avdd avdd sg13_hv_pmos w=5u l=0.4u    ; 0.21 pF of CH3 and wire, edges as the NMOS lines
XM26 straight_p x_buffer avss avss sg13_hv_nmos w=2u l=0.45u
XM27 s_buffer phase_s avdd avdd sg13_hv_pmos w=2u l=0.4u
XM28 s_buffer phase_s avss avss sg13_hv_nmos w=1u l=0.45u
XM29 cross_p s_buffer avdd avdd sg13_hv_pmos w=5u l=0.4u
XM30 cross_p s_buffer avss avss sg13_hv_nmos w=2u l=0.45u
.ends chop_clock
