Trim bench figure split by a simulator note
===========================================

In one whole run the trim row lost ss_hot sample 4 with "no value of core_2v7 in the
simulator output". The figure had been computed (10.04 uA), but the trim bench sent ngspice's
standard output and standard error to one log. The 2.7 V operating point needed gmin and
source stepping, and the notes that ngspice writes about them on standard error landed
inside the echoed line, as "core_2Note: Starting dynamic gmin stepping ... v7 = 1.00392E-05",
so the bench could not read it.

The bench now writes the two streams to two files, reads its figures from standard output
alone and still fails on any line that reports an error in either. The ten samples at ss_hot
were rerun with ``signoff sim signoff/purediff_ota.toml trim --corner ss_hot`` and all gave a
figure (0.92 % at worst).
