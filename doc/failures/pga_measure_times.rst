pga measure times
=================

The first pga deck gave no figure. Its ``meas`` lines in ``.control`` used ``{t_reset-10n}``
and similar expressions, which ngspice evaluates only on netlist lines, so every measure
failed. The times are now passed in with ``.csparam`` and computed with ``let``. signoff's
own parameter lines, which it appends after the deck, still take effect through
``.csparam``.

The same deck's first operating point converged only through ngspice's transient
fallback, because the supply starts at 0 V. The deck now starts the transient with
``uic``, which is also what a power-up is.
