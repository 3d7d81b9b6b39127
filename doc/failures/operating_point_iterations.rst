Operating point iterations
==========================

In the first whole run, psrr sample 4 at ss_hot stopped at its operating-point check with
the outputs at 1.50 and 1.38 V. ngspice had given up on gmin and source stepping within
its default 100 DC iterations and fallen back to a transient operating point. That cannot
settle the bench's offset loop, whose low-pass is 1 MOhm and 1 F, so the outputs were left
where the short transient put them.

With ``itl1=500`` in the configuration's spice options the plain Newton solve converges for
that sample and gives a PSRR of 99 dB. The check in each small-signal deck still refuses a
wrong state, so a solve that lands in the zero-current state of the reference cannot pass.
