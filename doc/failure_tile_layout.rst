Tile layout, first checks
=========================

The tile is drawn by ``layout/lif_neuron.tcl``, which reads the five blocks'
GDS, places them in two rows and wires their pins. The first three builds
failed before the tile passed DRC, LVS and its LEF check.

Pins read as the one-shot's box
-------------------------------

The script first read each block's bounding box in one pass and its labels in
a second, loading every block twice. On the second load Magic printed "The box
is not in the same coordinate system as the window", and ``findlabel`` left
the box where it was, so every label of the first four blocks came back as the
last box set, the one-shot's bounding box. The trim pins and e_leak were drawn
across half of the leak OTA. The script now visits each block once, reads its box and
then its labels, and stops with an error when ``findlabel`` leaves the box
where it was set.

Via stacks beside the pin
-------------------------

With the pins read right, ``signoff run signoff/lif_neuron.toml --only
drc,lvs,lef`` on the draft before commit e3d8013 failed LVS on irefr and ileak, whose two halves were left apart,
and DRC on a metal1 spacing at the leak OTA's inp. Three stacks had been put
beside their pins, on metal1 that the merged outline of the block showed as
one piece: the one-shot's ibias stack landed on the strip next to the ibias
line, the leak OTA's ibias stack 0.45 um off its pin, and the e_leak stack
0.4 um off the inp label, where its pad came within 0.14 um of another net.
Every stack now sits on the centre of its pin with its metal1 pad inside the
pin, and the metal3 above it fits between the leak OTA's trim lines (0.38 um
to the nearer one).

The compact tile: a planted fault not caught
--------------------------------------------

The compact tile of commit 074aecd placed every block by the lower left of its
bounding box. It passed DRC, LVS and its LEF, and every row in the CI run on a
fresh clone of that commit, but the planted fault that draws the bias
mirror's irefr unit four times over was not caught. Its patch adds three unit
fingers below the block's vss rail, which moves the bottom of the block's box
2.61 um down, so the tile lifted the whole block by that much and its vss rail
no longer met the tile's. In the patched copy the bias mirror had no vss, the
model bench's leak run printed no tau, and signoff counts a crash as no catch.
The bias mirror is now placed by its own origin, the bottom of its vss rail,
so that the rail lies on the tile's whatever the block draws below it. The
unpatched tile is unchanged, and ``signoff run signoff/neuron.toml --only
faults`` then caught all four faults of the neuron's configuration.

Pins short of the box
---------------------

The tile of commit dfff828 passed DRC, LVS and signoff's LEF check, but the
datasheet's pin map stopped on v_thr, which did not reach the edge of the LEF
box. Every wire to an edge pin had been drawn with the wire helper, which
extends a wire by half its width past both ends, so the metal3 lines to the
top edge stood 0.15 to 0.25 um above the top rail and the metal2 and metal3
lines to the bottom edge as far below it. Magic's box grew by 0.395 um and
the tile's area figure with it (7,302.8 against 7,261.6 um2 as drawn). The
wires to the edge pins now end exactly at the edge.
