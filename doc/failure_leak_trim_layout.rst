Leak trim layout, first check
=============================

The first build of the leak OTA with its trim ladder failed DRC and LVS in ``signoff run signoff/leak_ota.toml --only drc,lvs``. LVS found ten floating gates, since no trim port reached a switch, and DRC found metal1 pads under the minimum area and switches more than 15 um from a substrate tap.

Cause
-----

The trim lines run on metal3 and drop to the switch gates through a via2. The via2 of the shared drawing helpers is 0.2 um square, smaller than Magic draws that cut, so Magic wrote no via2 and the metal3 lines ended on bare metal2. The switches lie on their side under the channel's spines and use one gate contact each, and the PCell's other gate contact is a 0.23 x 0.29 um pad of metal1, under the 0.083 um2 rule. The switches sit in the middle of the resistor field, far from the outer ring.

Fix
---

The layout script draws its own via2 of 0.28 um with 0.45 um of metal2 and 0.4 um of metal3 around it, as the one-shot's script does. The unused gate pad of every switch is widened outwards to 0.33 um. The li bars that tie the dummy strips between the bands are now substrate taps across the whole block, so every switch is within a few um of a tap. One widened pad then came 0.12 um from its neighbour's, and moving the tail spine 0.2 um to the right cleared it. The same command then passed DRC and LVS.
