Leak trim
=========

Each side of the leak OTA's degeneration is a fixed part (R1 and R2, R3 and R4, 0.69 x 21.70 um each) in series with five binary-weighted res_xhigh_po segments. An nfet_01v8 of 0.5/0.15 across each segment has its gate on one bit of trim[4:0], so a bit high shorts its segment and a higher code gives less R and more Gm. The step is 11.21 kOhm at tt, 0.75 / 19 of the untrimmed 284 kOhm a side, and code 19 gives exactly the untrimmed resistance, so every row of the specification is judged at code 19. Codes 31 to 0 span R x 0.526 to x 1.75. Each segment is a little longer than its weight, so that its switch's on-resistance in parallel (about 2.7 kOhm at tt) still takes out exactly that weight.

The first span, R x 0.69 to x 1.75 with code 22 untrimmed, left ss_cold on its top code with nominal devices, and one mismatch draw there stayed above 1.05 us (note Leak trim: no range left at ss_cold). The top code went down to R x 0.526 and code 0 stayed at x 1.75, which keeps the same total resistor length on each side.

Layout
------

The resistors form one array of 40 vertical strips under the pair, all with their tops at one height. Each segment is a serpentine of one to three strips (R1 to R7 and R11 to R13 three, R8 and R14 two, the rest one), and the segments of the two sides alternate in the order p, n, n, p, so that each pair of matching segments shares a centroid. A dummy strip on vss closes each end. Netgen adds the strips of a segment in series, so LVS compares each segment with its schematic length.

The ten switches sit in two rows beside the pair, p side below and n side above, in the order of the ladder, so that neighbouring switches share their node on metal1. Each node has its own metal2 lane down to the array; the lanes of the nodes at the array's bottom ends ride down on metal3. The gates of each bit are joined between the rows, and the trim lines run down over the array to the bottom edge on metal3. The tail and the bias diode fill the space under the short strips, with the substrate ring's bottom side 1 um lower for them since the span moved. The block is 1957 um2.

Span and search
---------------

The ``trim`` bench of the neuron runs the neuron's ``leak`` circuit with the resistors' temperature coefficient put back at the corner's temperature, because the kit's ngspice model drops it. It simulates codes 0 and 31 and the untrimmed code, draws a straight line through codes 0 and 31 (each code takes the same resistance out of 1/Gm = 1/gm + n R, so tau is close to linear in the code), and then simulates the predicted code and its two neighbours. It prints the code whose mean of rising and falling tau lies nearest 1.0 us. On nominal devices in the CI run on commit 6be5a61, on the extracted tile:

==========  =============  ==============  ==============  ====  ================
Corner      Code 0 (us)    Code 19 (us)    Code 31 (us)    Code  Trimmed tau (us)
==========  =============  ==============  ==============  ====  ================
tt          1.547          0.997           0.664           19    1.003, 0.992
ss_cold     2.060          1.301           0.833           27    0.994, 0.980
ff_hot      1.098          0.749           0.542           5     1.010, 1.001
==========  =============  ==============  ==============  ====  ================

ss_cold now picks code 27 and leaves four codes of range above it. Over 30 mismatch draws at each corner (``make trim``, record ``doc/trim_spread.txt``) every trimmed draw lies within 0.95 to 1.05 us, rising and falling, with codes 18 to 20 at tt, 26 to 28 at ss_cold and 4 to 7 at ff_hot.

Switch gates on the source nodes
--------------------------------

An on switch puts 0.75 fF of gate capacitance on its two ladder nodes and an off one 0.25 fF (ngspice, 0.5/0.15 with its source at 0.35 V, tt). At code 19, with three bits on as at the old code 22, that is 2.7 fF a side and 5.5 fF in all, and at code 31 it is 3.7 fF a side.

Offset
------

The trimmed OTA's offset is the neuron's resting offset: -4.82 to 7.26 mV at 3 sigma over the 300 draws of ``make mc`` on commit 6f057c3 (record ``doc/rest_mc.txt``), and -4.20 to 6.33 mV over the 30 draws of ``rest`` in the CI run on commit 6be5a61.
