Bias mirror pins in the tile
============================

The redrawn bias mirror is 47.15 x 16.40 um, with vss and vdd as metal1 rails
along its bottom and top edges, ileak and icomp on metal2 at the top edge and
iref, irefr and itest at the left edge. It passed DRC, LVS and its ``bias`` row
on its own, but the tile built from it failed twice.

What failed
-----------

The first draft labelled the whole of each rail as its port. The tile script
draws its vss and vdd straps as wide as the label, so it drew metal1 plates
47 um wide above and below the block, and KLayout and Magic reported 21 and 23
wide-metal spacing errors (m1.3ab, met1.3b) against the tile's other metal1.

The first draft also put icomp at x = 7.0 in the block. The tile drops ileak on
metal3 straight down through the bias mirror to the leak OTA's ibias, and that
drop lies at x = 6.8 in the block's coordinates, so it landed on icomp's own
metal3 riser and LVS of the tile found ileak and icomp as one net.

Fix
---

vdd and vss are now labelled on 2 um of their rails (x 19 to 21 on the top
rail and 30 to 32 on the bottom one), and icomp and ileak leave at x = 16.765
and 26.435, where the previous drawing had them and where the tile's routes are
known to fit. With these the tile passed DRC, LVS and extraction, once its
bias-current tracks were kept inside its top edge (see below).

Still open in the tile
----------------------

The tile places its metal4 tracks for irefr, itest, icomp and ileak 3.5 to 8 um
above the taller of the one-shot and the comparator, and sets its own height from
the taller of the one-shot and the bias mirror. The old 47.3 um bias mirror kept
the tracks inside the tile. With the new block the tracks lie above the top
edge, the metal3 drops are cut at it, and those four nets are open. Raising the
tile's height to the top track plus 0.5 um fixes it (tried on a copy of
``layout/lif_neuron.tcl``, which gave 139.22 x 88.41 um and a clean DRC, LVS and
extraction), but that script belongs to the tile and is not changed here.
