Comparator dummies in the pair's diffusion
==========================================

The comparator's pair and load now carry their end dummies in their own
diffusions, so that the inp fingers see the same neighbours as the inn fingers,
and the tail mirror is four 2/2 fingers beside its 2/2 diode in one diffusion.
Two things went wrong on the way, both caught by ``signoff run
signoff/threshold_comparator.toml --only drc,lvs`` in the working tree.

What failed
-----------

First try. The tail's gates were joined by a metal1 bar 0.08 um above the
PCell's gate pads instead of on them (DRC m1.2), and the tail diffusion sat
0.21 um from the pair's (difftap.3, 0.27 um). With the bar off the pads the
gates floated, and LVS found 11 nfet_01v8 in the layout against 7.

Second try. Each dummy's outer diffusion was strapped to first_stage with its
gate on vss, on the reading that LVS drops a dummy whose source and drain are
shorted. It does not: it drops only a dummy with every terminal on one net, so
the layout had one nfet and one pfet more than the schematic on first_stage.
Those shorted dummies also put two extra junctions on first_stage, and the
``delay`` bench at ss_cold read 25.2 ns against 15.5 ns before the redraw.

Fix
---

The bar lies on the gate pads, and the tail moved 0.07 um right. Each dummy's
gate and outer diffusion go to the ring (vss for the pair, vdd for the load),
and the schematic carries the four dummies as devices of their own (M17 to
M20), each off with one side on first_stage. ``delay`` at ss_cold then read
19.3 ns against the 30 ns limit. DRC and LVS pass.
