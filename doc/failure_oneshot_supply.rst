One-shot supply current
=======================

The one-shot's timer ramps a MIM capacitor from ground with a copy of its
0.5 uA bias, and a 125 nA current source loads the NMOS that detects the trip.
Once the trip point is passed, the ramp keeps charging until it reaches VDD,
because the timer must rest well above the trip to keep spike low. Every cycle
therefore draws C VDD from the supply, not C times the trip voltage.

What failed
-----------

The first timer charged a 0.37 pF capacitor at the full 0.5 uA. In the
one-shot's block bench at tt, firing at 1 MHz, the block drew 1.37 uA on
average against a budget of about 1 uA (0.71 uA at rest).

Fix
---

The ramp is now charged at 0.25 uA (half the bias) into about 0.21 pF, which
keeps the 0.5 us period and halves the charge per cycle. The trip load went
from 125 nA to about 62 nA. The block now draws 0.62 uA at rest and 1.10 uA
firing at 1 MHz, of which 0.5 uA is the bias diode itself. The rest of the
excess over 1 uA is the ramp's overcharge to VDD and the spike driver.
