Operating points lost to the enable buffer
==========================================

With the first enable buffer (second inverter 1/0.5 um over 0.5/0.5 um), the ac, cmfb and
noise testbenches lost their operating point at ss_cold for both input common modes, and the
psrr and offset testbenches lost three mismatch samples at tt. In each case ngspice's
direct solution, both gmin steppings and source stepping failed, and the transient
operating point that followed either failed or stopped with the CMFB sense node 0.1 V
below the outputs' mean (outputs at 1.456 V against vocm at 1.35 V at ss_cold), which the
testbenches' own checks refuse.

The reference itself was at its operating point in those runs (7.32 uA at ss_cold). The
operating point of these testbenches needs gmin stepping even on the macro before the
buffer, and which runs converge changes with any small edit of the netlist. Widening one
enable inverter of the macro before the buffer from 1 to 1.2 um lost offset sample 21 at
tt. Adding devices also moves every later device's mismatch draw, so a different set of
samples is at risk after each change. A likely reason for the higher losses with the
buffer is that gmin stepping pulls en_on low, so the reference switches from disabled to
enabled abruptly part way through the stepping, where before the pin itself rose smoothly
as gmin fell.

We ran eight sizings of the buffer through the ac, cmfb, noise, refloop, psrr and offset
testbenches at every corner and sample of their rows, and trim at its three corners. The
second inverter at 4/0.5 um over 2/0.5 um met every binding row and lost one psrr sample
and five offset samples at tt (psrr is a stretch row and offset is reported only), so it
was kept. Adding ``rshunt=1e12`` to the simulator options, with the second inverter at
2/0.5 um over 1/0.5 um, left only psrr sample 6 at ss_cold unsolved, with unchanged figures, but those options are
common to every testbench and were not changed here.
