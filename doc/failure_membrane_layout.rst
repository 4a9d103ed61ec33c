Membrane layout, first checks
=============================

The membrane is drawn by ``layout/membrane.tcl``: four cap_mim_m3_1 units of
15.64 um in a 2 x 2 array, the input mirror as one diffusion of four fingers
(diode, copy, copy, diode) with a dummy on each side, and the test source,
its steering switches and the inverter in the same n-well ring. The two NMOS
have a p-tap ring of their own. The first draft failed LVS and then DRC.

LVS: wires beside the devices
-----------------------------

``signoff extract signoff/membrane.toml membrane`` on the first draft found
seven lvt PFETs where four were expected, the mirror's diode drains apart from
iin, the test source's gates apart from itest, and the MIM plates on nets of
their own. Two things were wrong.

The script placed each PCell by the centre of its cell, but with one row of
gate contacts left out the PCell's diffusion is 0.155 to 0.18 um off that
centre, so the strip extensions and gate bars drawn around the expected
diffusion missed the device's own metal. ``place`` now takes the distance
from the cursor corner to the diffusion's centre, read from the GDS, and puts
the diffusion where the wiring expects it.

The vias from the array down to metal2 were drawn as 0.2 um squares of via2
and via3, the size of the cut. Magic draws these contacts with their border,
0.28 and 0.32 um square, and wrote no cut for the smaller squares (three
feedback entries in the build log). The script draws them at Magic's sizes.

DRC: metal3 beside the bottom plate
-----------------------------------

``signoff run signoff/membrane.toml --only drc`` then failed capm.2b_a
(1.2 um from the bottom plate's metal3 to other metal3) and capm.11 (1.34 um
from capm to unrelated metal3). The metal3 island that carries vmem from the
metal4 strap down to metal2 was 0.4 um below the array. It now sits 1.25 um
below the bottom plate and 1.45 um below capm, and vmem's metal2 track moved
down with it. Both checks then passed with LVS.
