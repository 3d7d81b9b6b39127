Element order of the shared open-loop drive
===========================================

The open-loop drive of the ac, noise, offset and psrr decks was moved into includes so that
the chopped variant's decks could share it. The first split placed the output loads ahead of
the macro and, in a second try, the macro ahead of the whole drive. Both gave the same
netlist in another element order.

- With the loads ahead of the macro, the mismatch draws fell on other devices. The base
  offset row moved from 0.431 to 0.549 mV (one sigma of 30 samples at tt) and cm_error from
  13.4 to 13.6 mV.
- With the macro ahead of the drive, the draws were the same again (0.4306258 mV), but in
  ``make test`` the psrr deck at ss_cold, sample 2, lost its operating point. Plain Newton,
  gmin stepping and source stepping all failed, the transient fallback left the outputs at
  1.651 and 1.041 V, and the deck's check stopped the run. psrr is a stretch row, so the run
  still ended SIGNOFF PASS with the row "not measured".

The drive is now split in two, ``benches/open_loop_drive.inc`` before the macro and
``benches/open_loop_load.inc`` after it, so every base deck has exactly its old element order.
psrr at ss_cold with 6 samples gave 99.2 dB at worst again, and the offset row 0.4306258 mV.
A deck split into includes must keep the element order of the deck it came from, because the
order sets both the mismatch draws and the matrix that Newton starts from.
