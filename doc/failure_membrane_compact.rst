Membrane redrawn under its MIM array
====================================

``layout/membrane.tcl`` now puts every device under the 2 x 2 MIM array,
whose vss bottom plate covers them, so the block is the array (36 x 33.08 um)
plus a 1.72 um strip along the top for the vss rail and vmem's drop from
metal4. It went from 49.3 x 47.58 um (2,346 um2) to 36 x 34.8 um (1,253 um2).
The input mirror is one six-finger diffusion, dummy, diode, copy, copy,
diode, dummy, with its drains facing up and its gates and sources facing
down. vmem leaves the copies' middle strip and the test switch upwards on
metal2 into a region where only vss lies, and runs to the right edge above
the array. Three failures came up on the way.

LVS: the dummies became devices
-------------------------------

With the dummies in the mirror's own diffusion, each shares a diode's drain
strip, so it is a PMOS from iin to vdd with its gate on vdd. Before, both of
its diffusions were on vdd and LVS dropped it. LVS then found five lvt PFETs
against four (the two dummies are parallel). They are now M12 and M13 in
``cells/membrane.sch``, off devices of 6/4, and M1 and M2 take the drain
area that Magic now gives them (0.87 um2 each, the dummies take the rest).
The ``test`` bench gave the same figures as before, 1.9947 and 2.0355 uA.

DRC: no tap within 15 um of the mirror
--------------------------------------

The n-well ring lost its top side, where vmem leaves the mirror, and the
middle of the 26 um mirror was then more than 15 um from any n-tap (LU.3).
The mirror's vdd bar below the gate row now lies on an n-tap of its own.
The NMOS ring's vss contact also needed metal1 0.03 um past its mcon
(met1.4).

Kick: test_en_n coupled into test_out
-------------------------------------

The first clean draft took the test switch's four wires down the right side
side by side, test_en_n 1.1 um from test_out. At turn-on test_en_n falls by
the whole rail, and its 0.48 fF to test_out put about 0.8 fC on vmem, so the
``kick`` bench at tt read -0.48 mV at turn-on against -0.06 mV before the
redraw. test_en_n now comes down at the right edge, 2 um from test_out, and
reaches M6 by a metal1 jog above the NMOS. The coupling fell to 0.29 fF and
the kick to -0.34 mV, well inside the 10 mV row. What is left is mostly in
the switch's own cell.
