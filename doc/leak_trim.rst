Leak trim
=========

Each side of the leak OTA's degeneration is a fixed part (R1 and R2, R3 and R4, 0.69 x 21.70 um each) in series with five binary-weighted res_xhigh_po segments. An nfet_01v8 of 0.5/0.15 across each segment has its gate on one bit of trim[4:0], so a bit high shorts its segment and a higher code gives less R and more Gm. The step is 11.21 kOhm at tt, 0.75 / 19 of the untrimmed 284 kOhm a side, and code 19 gives exactly the untrimmed resistance, so every row of the specification is judged at code 19. Codes 31 to 0 span R x 0.526 to x 1.75. Each segment is a little longer than its weight, so that its switch's on-resistance in parallel (about 2.7 kOhm at tt) still takes out exactly that weight.

The first span, R x 0.69 to x 1.75 with code 22 untrimmed, left ss_cold on its top code with nominal devices, and one mismatch draw there stayed above 1.05 us (note Leak trim: no range left at ss_cold). The top code went down to R x 0.526 and code 0 stayed at x 1.75, which keeps the same total resistor length on each side.

Layout
------

The resistors form one array of 40 vertical strips under the pair, all with their tops at one height. Each segment is a serpentine of one to three strips (R1 to R7 and R11 to R13 three, R8 and R14 two, the rest one), and the segments of the two sides alternate in the order p, n, n, p, so that each pair of matching segments shares a centroid. A dummy strip on vss closes each end. Netgen adds the strips of a segment in series, so LVS compares each segment with its schematic length.

The ten switches sit in two rows beside the pair, p side below and n side above, in the order of the ladder, so that neighbouring switches share their node on metal1. Each node has its own metal2 lane down to the array; the lanes of the nodes at the array's bottom ends ride down on metal3. The gates of each bit are joined between the rows, and the trim lines run down over the array to the bottom edge on metal3. The tail and the bias diode fill the space under the short strips, with the substrate ring's bottom side 1 um lower for them since the span moved. The block is 1957 um2.

Span
----

tau from the ``tau`` bench on the extracted OTA, with the code set in a copy of the deck (``signoff sim``, commit 84b7925). The resistors' temperature coefficient is not in these figures.

==========  ============  ============  ============
Code        tt (us)       ss_cold (us)  ff_hot (us)
==========  ============  ============  ============
0           1.459, 1.467  1.838, 1.845  1.155, 1.163
22          0.938, 0.948  1.165, 1.177  0.769, 0.777
31          0.732, 0.742  0.897, 0.910  0.619, 0.625
==========  ============  ============  ============

Code 22 reproduces the untrimmed OTA within 0.4% at every corner, and 1.0 us lies inside the span at each corner.

Trim search
-----------

The ``trim`` bench of the neuron runs the neuron's ``leak`` circuit with the resistors' temperature coefficient put back at the corner's temperature. It simulates codes 0 and 31, draws a straight line through them (each code takes the same resistance out of 1/Gm = 1/gm + n R, so tau is close to linear in the code), and then simulates the predicted code and its two neighbours. It prints the code whose mean of rising and falling tau lies nearest 1.0 us. In the CI run on a fresh clone of e1868c1, every block extracted:

==========  ==============  ===============  ====  ================
Corner      tau at code 0   tau at code 31   Code  Trimmed tau (us)
==========  ==============  ===============  ====  ================
tt          1.541           0.778            22    0.989, 1.000
ss_cold     2.053           0.994            31    1.001, 0.987
ff_hot      1.094           0.612            6     1.003, 0.994
==========  ==============  ===============  ====  ================

Every corner meets the project's row of 0.95 to 1.05 us. ss_cold needs the top code, so the trim has no range left there for mismatch; the drawn membrane's extraction (2.10 pF at tt against the MIM model's 2.0 pF) moves every corner about 5% slower than the block bench above.

Switch gates on the source nodes
--------------------------------

An on switch puts 0.75 fF of gate capacitance on its two ladder nodes and an off one 0.25 fF (ngspice, 0.5/0.15 with its source at 0.35 V, tt). At code 22 that is 2.7 fF a side and 5.5 fF in all, and at code 31 it is 3.7 fF a side.

Offset
------

The ``tau`` deck at code 22 with offset_mv printed, run for 30 mismatch samples on the extracted OTA at tt, gave -3.32 to 5.90 mV (mean 1.42 mV, sigma 2.00 mV, so -4.59 to 7.43 mV at 3 sigma). This deck loads the OTA with the bench's own bias and comparator input. The neuron's ``rest`` bench on the whole extracted neuron gave -4.99 to 7.41 mV at 3 sigma in the CI run on e1868c1, inside the 8 mV stretch row.
