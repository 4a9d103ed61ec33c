Operating point with mismatch
=============================

The first mismatch run of the ``rest`` bench lost 18 of its 30 samples. ngspice stopped each of them with "out of range for ^" in the body of a degeneration resistor of the leak OTA. The nominal run at tt had passed.

Cause
-----

The kit's res_xhigh_po is a behavioural resistor whose value depends on the square of its own voltage. In the first direct Newton step of the operating point, with mismatch shifting the starting point, that voltage can jump to an absurd value and its square overflows. ngspice goes on to gmin stepping and finds the right point, but the error voids the run.

Fix
---

The sign-off configuration's simulator options include ``noopiter``, so that the operating point starts with gmin stepping and skips the direct step. The failing sample then ran cleanly with the same offset as the one that gmin stepping had found (-3.42 mV). Adding ``rshunt=1e12`` also worked but puts a resistor on every node, including iin, so it was not kept. Every bench still checks its own operating point, since this model can also settle at a false one.
