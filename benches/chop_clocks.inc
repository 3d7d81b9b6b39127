* RESET CLOCKS WITH 2 NS EDGES
* A first reset lasts from power-up to t_first + t_open. From then on each sample of t_sample
* starts with a reset of t_open, and the pattern repeats.
.param t_chop=100n t_open=200n
.param t2={t_first+t_sample}
Vrst rst 0 pwl(0 0 5u {vdd} {t_first+t_open} {vdd} {t_first+t_open+2n} 0 {t2} 0 {t2+2n} {vdd} {t2+t_open} {vdd} r={t_first+t_open})
Vrstb rstb 0 pwl(0 0 {t_first+t_open} 0 {t_first+t_open+2n} {vdd} {t2} {vdd} {t2+2n} 0 {t2+t_open} 0 r={t_first+t_open})

* CHOP THROUGH 1 KOHM WITH 2 NS EDGES
* Low through power-up, then toggled t_chop into every reset, so the first sample is straight.
* chopping = 0 holds chop high instead, in the straight state, from the first sample on.
.param chopping=1
.param chop_width={chopping > 0.5 ? t_sample - 2n : 1}
.param chop_period={chopping > 0.5 ? 2*t_sample : 2}
Vchop chop_source 0 pulse(0 {vdd} {t_first+t_chop} 2n 2n {chop_width} {chop_period})
Rchop chop_source chop 1k
