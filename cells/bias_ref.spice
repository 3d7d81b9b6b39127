.subckt bias_ref avdd avss en da db pg ng rs iref itest

* ENABLE BUFFER
* Only the first inverter sees the pin, so it alone sets the threshold and the enable
* devices below switch rail to rail even when en arrives at a partial level. The second
* inverter's size is one of several that work alike, kept because the small-signal
* testbenches find their operating point with it (see "Operating points lost to the
* enable buffer").
xmthp en_n en avdd avdd sg13_hv_pmos w=8u l=2u             ; threshold near avdd/2
xmthn en_n en avss avss sg13_hv_nmos w=2u l=2u             ; long pair, little crossbar current
xmbufp en_on en_n avdd avdd sg13_hv_pmos w=4u l=0.5u           ; size kept for DC convergence
xmbufn en_on en_n avss avss sg13_hv_nmos w=2u l=0.5u
xmeninvp enb en_on avdd avdd sg13_hv_pmos w=1u l=0.5u
xmeninvn enb en_on avss avss sg13_hv_nmos w=0.5u l=0.5u

* ENABLE SWITCHES
xmoffp pg en_on avdd avdd sg13_hv_pmos w=2u l=0.5u
xmoffn ng enb avss avss sg13_hv_nmos w=2u l=0.5u

* BETA MULTIPLIER
* M1's diode connection runs through an enable switch that carries no DC current, so da
* equals ng while enabled and ng can be pulled to avss alone while disabled.
xm1 da ng avss avss sg13_hv_nmos w=5.2u l=6u               ; 10 uA at 0.4 V overdrive
xmdiode da en_on ng avss sg13_hv_nmos w=2u l=0.5u
xm2a db ng rs avss sg13_hv_nmos w=5.2u l=6u                ; K = 4, one unit each
xm2b db ng rs avss sg13_hv_nmos w=5.2u l=6u
xm2c db ng rs avss sg13_hv_nmos w=5.2u l=6u
xm2d db ng rs avss sg13_hv_nmos w=5.2u l=6u

* MIRROR
xmpa pa pg avdd avdd sg13_hv_pmos w=26u l=8u ng=2           ; matching, 208 um2
xmca da vpc pa avdd sg13_hv_pmos w=32u l=1u ng=4            ; cascode, low overdrive
xmpb pb pg avdd avdd sg13_hv_pmos w=26u l=8u ng=2
xmcb db vpc pb avdd sg13_hv_pmos w=32u l=1u ng=4

* COMPENSATION
xcc pg zero cap_cmim w=26u l=26u
xrz zero db avss rppd w=0.5u l=27.895u b=13 ps=0.18u   ; 400 um in 14 legs, 208 kOhm as drawn

* CASCODE BIAS
xmnc vpc ng avss avss sg13_hv_nmos w=1.3u l=6u             ; 2.5 uA
xmpd vpc vpc avdd avdd sg13_hv_pmos w=1u l=8u               ; mirror drains 0.75 V below avdd

* COPIES
xmpr pr pg avdd avdd sg13_hv_pmos w=26u l=8u ng=2
xmcr iref vpc pr avdd sg13_hv_pmos w=32u l=1u ng=4
xmpt pt pg avdd avdd sg13_hv_pmos w=26u l=8u ng=2
xmct itest vpc pt avdd sg13_hv_pmos w=32u l=1u ng=4

* START-UP
xmps sense pg avdd avdd sg13_hv_pmos w=6.5u l=8u            ; quarter copy, 2.5 uA
xmns sense ng avss avss sg13_hv_nmos w=0.4u l=6u            ; 30% of the copy
xmpe inject enb avdd avdd sg13_hv_pmos w=1u l=0.5u
xmpi ng sense inject avdd sg13_hv_pmos w=1u l=20u           ; limits the kick to a few uA

* IDLE DETECTOR
* Clears sense while ng is low. Without it, a copy that conducts briefly during a fast
* supply ramp leaves sense floating high and the injector off in the zero state.
xmip idle ng avdd avdd sg13_hv_pmos w=0.3u l=50u            ; weak pull-up, 0.2 uA
xmin idle ng avss avss sg13_hv_nmos w=1u l=1u
xmclear sense idle avss avss sg13_hv_nmos w=1u l=1u
.ends bias_ref
