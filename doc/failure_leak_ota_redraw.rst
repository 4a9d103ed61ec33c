Leak OTA redraw
===============

The leak OTA was redrawn from 4,123 um2 to 1,909 um2, with vmem (out and inn) kept clear of vdd and of the mirror node. Four failures came up on the way.

Resistor strips off their places
--------------------------------

The first build failed DRC with 154 cases of poly.9 (xhigh_po to diffusion under 0.48 um) along the substrate ring. ``move to`` places the box that Magic selects for an instance, which is the extent of its drawn layers without implants and markers. The script had taken the offsets from the GDS bounding box, so every strip sat 0.29 um left of its column and touched the ring's spacing. The script now reads each strip's height from ``box values`` after ``select cell`` and places the strip by its poly, and the transistors use the extents of diffusion and poly (2.29 and 1.785 um for a 3/4 finger), as the old script did.

inp shorted to the sources
--------------------------

LVS then reported inp shorted to out and later to source_n. One metal1 rectangle of the inp join in the channel covered the tops of row 2's B strips. The join is now five rectangles that step between the neighbouring strips, each at least 0.2 um from them. The channel was also 0.01 um short of the poly spacing between the two rows' gate ends, so row 1 moved up by 0.05 um.

vmem still beside the mirror inside the load
--------------------------------------------

The first clean extraction still gave 3.9 fF from out to the mirror node and 2.8 fF to vdd, although no wire of out ran beside either. Extracting the layout without the load's PCell took out all but 0.1 fF of the mirror coupling, so it came from the PCell's own li strips: every drain strip carries li over its whole 10 um, 0.06 um from the mirror gates on both sides. The load is now drawn with ``diffcov 20``, the PCell's smallest contact coverage, which leaves 2.1 um of li at the middle of each strip, and each strip gets one contact of its own at the end where it leaves (out at the bottom, mirror and vdd at the top). That gave 1.5 fF to the mirror, all of it from the remaining li next to the gates.

vmem beside the n-well
----------------------

About 1.2 fF from out to vdd came from the out risers that cross the well's margin and from the upper out track, 1.2 um below the well. A metal1 plate on vss now covers the substrate ring's top side and the well's margin under the out drains. Magic still finds 0.72 fF, of which about 0.46 fF is fringe from the upper out track to the well through the plate, within the 8 um side halo of the extraction rules; moving the track 0.45 um further away took off only 0.07 fF.

Trim lengths: short strips over the bias diode
----------------------------------------------

The redraw was made with the trim's first lengths. With the span moved to
R x 0.526 (note Leak trim: no range left at ss_cold) the segments of bits 2
and 1 grew by about 1 um, and their bottom heads came down onto the bias
diode and the tail, which shorted step nodes to their terminals. The
substrate ring's bottom side now lies 1 um lower, with the two devices, and
the landings of the step lanes follow the heads' new heights. Where two
neighbouring strips now differ so much that their heads no longer overlap
(bit 3 beside bit 2), the join is a bar in the lower head with a metal1 drop
from the higher one. The block is 48.17 x 40.63 um, and ``tau`` at tt on
code 19 gives 0.939 and 0.950 us against 0.938 and 0.949 us on the old
code 22.
