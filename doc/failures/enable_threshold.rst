Enable pin held the reference off at a partial level
====================================================

en drove the PMOS pull-up on pg, the switch in M1's diode and the inverter for enb
directly. With avdd at 3.3 V and en at 2.0 V the pull-up still conducted with 1.3 V of gate
drive and held pg near avdd, so the reference stayed at zero current (0.07 pA at tt). It
only ran above en = 2.62 V.

We added an inverter pair on avdd in front of every enable device. The first inverter
alone sees the pin and sets the threshold near avdd/2 (1.64 V at tt), and the second drives
en_on and the existing inverter for enb, so the enable devices switch rail to rail.

The first sizing of the input inverter (4/1 um PMOS over 1/1 um NMOS) stopped the startup
testbench at ss_cold with 'timestep too small' on en_slow, 0.71 ms into the 1 ms supply ramp,
although tt and the three other corners passed. With 8/2 um over 2/2 um, the same ratio and
more gate capacitance on the pin, the run completes at all five corners and the threshold
is unchanged within 5 mV.
