Operating point with mismatch
=============================

The first mismatch run of the ``rest`` bench lost 18 of its 30 samples. ngspice stopped each of them with "out of range for ^" in the body of a degeneration resistor of the leak OTA. The nominal run at tt had passed.

Cause
-----

The kit's res_xhigh_po is a behavioural resistor whose value depends on the square of its own voltage. In the first direct Newton step of the operating point, with mismatch shifting the starting point, that voltage can jump to an absurd value and its square overflows. ngspice goes on to gmin stepping and finds the right point, but the error voids the run.

Fix
---

The sign-off configuration's simulator options include ``noopiter``, so that the operating point starts with gmin stepping and skips the direct step. The failing sample then ran cleanly with the same offset as the one that gmin stepping had found (-3.42 mV). Adding ``rshunt=1e12`` also worked but puts a resistor on every node, including iin, so it was not kept. Every bench still checks its own operating point, since this model can also settle at a false one.

False operating point after the resize
--------------------------------------

When the degeneration resistors went to 0.69 x 45 (see the resting offset note), the ``leak`` and ``ripple`` benches stopped at ff_hot on their own operating-point check. Gmin stepping had settled on a point with the tail at 417 V and vmem at -0.38 V. The body's voltage term makes the resistance fall, and then go negative, at a few hundred volts across a long resistor, so the model has other solutions there.

Source stepping (``gminsteps=0``, which skips gmin stepping after ``noopiter``) found the right point at every corner, but in one of 300 mismatch samples it overflowed the same voltage term on its way up from a singular first step. A shunt of 1 TOhm on every node (``rshunt=1e12``) removes that singular step, and with it the 300 samples and the three corners ran clean. The shunt is a thousand times above the 1 GOhm that the benches already put on iin, and at the pin's 1.4 V it draws 1.4 pA. The options are now ``noopiter gminsteps=0 rshunt=1e12`` in every configuration.
