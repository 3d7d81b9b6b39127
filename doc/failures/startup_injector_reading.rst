Start-up testbench reading the injector on the extracted reference
==================================================================

The startup testbench read the reference current and the injector's current by device name
(``xref.xm2a`` to ``xm2d``, ``xref.xmpi`` and ``xref.xmps``). Magic renames every finger of
an extracted cell, so the deck would stop with an ngspice error once bias_ref runs from its
layout. The refloop and trim testbenches had the same names for the reference current.

First rework
------------

refloop and trim wire the leaves themselves, so a 0 V source between bias_ref's rs and the
ladder now carries the reference current there. Their figures on the schematics at tt did not
move (69.683 degrees and 9.6998 uA for refloop, and the same readings, codes and errors in all
ten trim samples, from ``signoff sim signoff/purediff_ota.toml trim --corner tt --schematic``
on the old and the new deck).

startup runs the whole macro, whose wiring is in the macro's netlist, so it copies terminal
voltages from nets that survive extraction onto bench devices of the same size, through
controlled sources that load nothing. The first version copied the four terminals of the
injector xmpi. On the schematic at tt it gave the old figures, but with the planted fault
``tests/faults/injector_never_releases.patch`` (the injector's gate on avss) the row
startup_release still passed, at 8.4e-9 %, because the copy's gate followed sense while the
faulty injector's gate did not. Only startup_time caught the fault.

Second rework
-------------

The settled share is now read on a copy of the injector's enable switch xmpe, the injector's
only supply, through a 0 V source on its drain. The copy's drain node carries the same
simulator shunt (rshunt) as inject, and the two cancel. With the fault the row reads 29.0 % at
tt. The start-up waveform, from which the release measures are read, stays on the copy of
xmpi, because the switch also carries the charge of inject at the enable edge (89 uA for a
nanosecond at ss_cold against a 3 uA injector peak).

With the switch's copy driven from enb, the ss_cold run on the extracted bias_ref stopped at
690 us with a time step too small at en_slow, although a deck with either copy alone ran. The
copy's gate now sits on avss, where enb rests once the macro is enabled, and the reading is
taken only at the end of the run. All three corners of ``signoff/bias_ref.toml`` and all five
of the macro's configuration then ran.

Figures at tt on the schematics of commit c63a9e5, before from the old deck
(``signoff sim signoff/purediff_ota.toml startup --corner tt --schematic``) and after from the
new deck in a scratch copy of that configuration that takes bias_ref and ref_amp from the
commit:

==================== ============= =============
Figure               Before        After
==================== ============= =============
settle_us            3.12962       3.13061
inject_pct           1.45e-8 %     3.75e-8 %
iref_ua              9.69982       9.69982
release_copy_fast_ua 0.21190       0.21190
release_copy_enable  1.36117 uA    1.36112 uA
==================== ============= =============

The settled share differs by 2.2 fA, the injector's own leakage besides its channel current,
against a limit of 0.1 % (about 10 nA). The settling time moves by 1 ns with the time steps.

Once bias_ref ran from its layout in the macro's configuration, a fault patched into the
schematic alone no longer reached the simulation. The planted fault is now drawn in the layout
and written in the schematic alike, with the injector's gate strapped to the ng track beside
the sense track. With it the row read 12.56 % at tt (``signoff sim signoff/bias_ref.toml
startup --corner tt`` in a scratch copy with the patch applied).
