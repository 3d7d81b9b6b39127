Layout builds that stop each other
==================================

In the clean-clone run of ``.ci/run`` on commit 6247a21, the planted fault
``injector_never_releases`` was not counted as caught, because its build failed:

::

    File ".../sg13g2_pycell_lib/__init__.py", line 244, in __init__
        os.remove(modulePreProcPath)
    FileNotFoundError: [Errno 2] No such file or directory: '/tmp/bondpad_code_pre.py'

Cause
-----

While it loads, the kit's PCell library writes each device's code, run through its
preprocessor, to a file of a fixed name in the temporary folder, imports it and deletes it.
signoff builds the two planted faults of the macro's configuration at the same time, and
both run ``make layout``, so two layout scripts loaded the library at once and one deleted
the other's file. Eight copies of the bias_ref script started together on the old
``layout/drawing.py`` gave two such stops.

Fix
---

``layout/drawing.py`` gives the library a temporary folder of its own, made for each script
and removed when it ends. Eight copies started together then all ran, twice over, and wrote
the same GDS as before.
