Reference left in its zero state by a fast supply ramp
======================================================

The first start-up run at tt (10 us ramp, en tied to avdd) ended with 46 pA in the resistor
branch, and the injector never conducted more than 1 fA.

While avdd ramped, pg lagged behind it, so the quarter-size PMOS copy conducted for a moment
and charged the sense node high. Once the copy turned off again, nothing pulled sense down,
because its only pull-down (the NMOS on ng) is off in the zero state. The injector's gate sat
high and the reference never started.

We added an idle detector to bias_ref. A weak PMOS (0.3/50 um, about 0.2 uA) and an NMOS,
both on ng, form an inverter whose output clears sense while ng is low. It lets go as soon
as the injector lifts ng, so the release still depends only on the PMOS copy. The same run
then settled 2.8 us after avdd crossed 2.7 V, and the startup bench passes at all five
corners.
