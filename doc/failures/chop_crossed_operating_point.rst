Crossed-state operating point of the chopped variant
====================================================

The first 30-sample run of chop_offset at tt lost sample 7. Its straight state solved, but
the crossed one failed plain Newton, gmin stepping, source stepping and the transient
operating point alike. The same sample in a deck that held chop low from the start failed
in the same way, so the straight state's solution as a starting point was not the cause.
The deck then switched states with ``alter vchop``, and the four phase lines of chop_clock
had no starting guess. The crossed state of that sample solved at once with
``.nodeset`` on the phase lines at their crossed levels (offset 1269.52 uV), and also with
``option noopiter`` (1269.52 uV).

The chopped DC decks now include ``benches/chop_phases.inc``, whose starting guesses follow
the chop parameter, and read each state after ``alterparam chop`` and ``reset`` instead of
``alter vchop``, so every state is parsed with its own guesses. A run keeps its mismatch
draw across the reset: sample 7's straight offset is -1299.15 uV in both versions. All 30
samples now give a figure.

The reset also drops every ``alter``, so the suppression deck applies its threshold shifts
after it. Written as ``alter @n.xdut.xmacro.xcore.$device[delvto]``, the shift never reached
the devices: ngspice read ``$device[delvto]`` as an element of a list variable, answered
"no default parameter" and went on, so every static error read 0. The decks now use the form
``alter n.xdut.xmacro.xcore.$device delvto = ...``, and the suppression deck stops when a
group moves the offset by less than 10 uV.
