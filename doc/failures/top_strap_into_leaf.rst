Supply strap shorted into bias_gen
==================================

The first top that placed all six leaves passed DRC, and LVS reported:

::

    in the layout, port avdd also has 6 sg13_hv_nmos gate, 1 sg13_hv_nmos source/drain,
    1 sg13_hv_pmos source/drain; unmatched nets of the schematic: xmacro/iref (...),
    xmacro/vbn (...)

so iref and vbn were both on avdd, with bias_gen's gate-line resistor between them shorted.

Cause
-----

The top joined each leaf's side pin to Metal3 with a via placed just inside the pin's outer
end, and the 3 um supply strap ran on past the via by half its width. At bias_gen's avdd pin
the strap reached 1.9 um into the cell on Metal3, where bias_gen has its own Metal3 on iref.
The leaves keep Metal4 free apart from their pins, but not Metal3.

Fix
---

Every side pin is now carried 2 um out of its leaf on Metal4, and the via to Metal3 sits
there, so nothing of the top's Metal3 enters a leaf. Top and bottom pins were never affected,
because their runs stay on Metal4. LVS matched after the change, and a scratch copy with the
vbn wire left out failed LVS again, so the leaves' labels of one name do not join nets that
the top leaves open.
