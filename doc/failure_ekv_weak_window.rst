EKV weak-inversion window on pfet_01v8
======================================

The slope factor is taken from the maximum of gm/ID, and the extraction checks
that the points within 10 % of that maximum look like weak inversion before it
trusts them. The first version of the check asked for at least two decades of
drain current inside that band.

What failed
-----------

``make ekv`` refused every corner. On the pfet_01v8 load (W 40, L 2) the band
spans only 1.6 decades at ss and 1.7 at tt, against 2.6 for the
nfet_01v8_lvt pair. The PMOS sweep has its drain at ground, so the drain
junction leaks about 2 pA into the well. That floor pulls gm/ID down below
roughly 50 pA and cuts the plateau short from below. Moderate inversion ends it
from above as usual.

Fix
---

The check now asks for one decade and eight points. A sweep that starts in
moderate inversion still fails, since it holds about 0.1 decade in the band
(``tests/cases/ekv_few_weak.dat``). Points below ten times the lowest current
are treated as the leakage floor, where the current may wander without the
sweep being refused. Note that the floor also biases n of the PMOS upwards by a
few percent, which the EKV estimate of V_SG(load) inherits. The simulated
V_SG at ss and 0 C is 34 mV below that estimate.
