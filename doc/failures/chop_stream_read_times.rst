Read times past 1 ms in the streamed noise record
=================================================

The second full run of the streamed noise record ended with a failed measure at its last
sample, and a row of garbage in its sample file. ``$&t_end`` writes a vector into a command
line with six significant digits, so a read time of 2.088995 ms went into the meas line as
0.002089, the end of the transient. Every read past 1 ms had been rounded the same way onto
the start of the next reset edge. chop_pga never sees this, since its last read is at 45 us.

The record now reads each sample 10 ns before the next reset, a time that six digits hold
up to 10 ms. The deck stops with an error when a sample is far off, and the spectrum script
refuses a chop level that is no logic level.
