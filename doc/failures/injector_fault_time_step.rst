Injector fault stopped on a time step at ss_cold
================================================

In the first clean-clone run of ``.ci/run`` with every leaf drawn (commit f25213d), the
planted fault ``injector_never_releases`` was not counted as caught:

::

    fail injector_never_releases: no item of spec:startup_release went from pass to fail
    (error startup_release: 1 of 5 runs gave no value: at ss_cold, ngspice: doAnalyses:
    TRAN: Timestep too small; time = 0.000705089, timestep = 2.5e-19: trouble with node
    "e_sense_enable#branch")

At the other four corners the row read 3.9 to 22.1 % against 0.1 %, but signoff takes a
run that gives no value as no catch.

Cause
-----

With the injector held on, the reference settles tens of microseconds later and at a
higher current, and at ss_cold the enable case of the startup testbench met a step that
ngspice could not pass. The node named is the controlled source that copies sense onto the
bench's replica of the injector. The same patched deck ran to the end once the top's wire
loads were refreshed from the layout of cf575f0 (outp, vocm and vbcm moved by under 3 fF),
so the stop depends on the netlist's small details, not on the fault alone.

Fix
---

None in the circuit or the testbench. On the netlists of commit dbb4b3a the fault run was
repeated at all five corners with the models configuration, in a scratch copy with the patch
applied: the row read 3.92 % (ss_hot) to 22.1 % (ff_cold), 6.98 % at ss_cold, and every run
ended. A later change to the top's wiring can bring the stop back, and the fault's check in
CI will then fail, which is the behaviour we want from a fault that is not shown caught.
