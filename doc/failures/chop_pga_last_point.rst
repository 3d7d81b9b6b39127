Measure at the last time point of chop_pga
==========================================

The first run of the chop_pga testbench gave no figure. It read the avdd level, from which
the phase-line thresholds are set, at a time computed in ``.control`` as the end of the last
sample, which is also the end of the transient, and ``meas`` refused it as out of interval.
Every gap and edge measure then failed, and signoff voided the run, as it should for a
failed measure that other lines use.

The level is now read at the last sample's reading time, 5 ns before the end.
