Thick oxide between the top chopper's switches
==============================================

The first drawn ota_core_chop placed CH3's pmosHV switches 2 um from the top source and from
each other, as the NMOS rows are spaced. ``signoff run signoff/ota_core_chop.toml --only
drc,lvs`` on commit 69ff1e6 with uncommitted changes matched LVS and failed DRC:

::

    ota_core_chop/TGO.e: 4 of 'Min. ThickGateOx space (merge if less than this value) = 0.86'
    at (-37.07, 110.751), (37.07, 110.751), (-42.49, 111.55) and 1 more

Cause
-----

The kit's pmosHV cell draws ThickGateOx (44/0) 0.62 um beyond its active area on every side,
so two devices 2 um apart leave 0.76 um of space between their thick oxide. The top source is
8 um tall and the switches 10 um, so the two areas do not merge either.

Fix
---

The top chopper's switches stand 2.3 um from the top source and from each other, as the tail
and the top sources do in ota_core, which leaves 1.06 um. DRC then passed with zero errors.
