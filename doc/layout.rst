Layout
======

Each block is a short Magic Tcl script in ``layout/`` that places the kit's own
devices with ``magic::gencell`` and draws their wires with the rectangle, via,
tap-ring and pin helpers of ``layout/draw.tcl``. ``make core`` runs them and the
tile's script into ``build/layout/`` and checks each block in its own
configuration (DRC, LVS, extraction and one row on the block alone, loaded by its
next stage). GDS, LEF and extracted netlists stay in ``build/``.

Blocks
------

Areas are the figures of the CI run on a fresh clone of commit 6be5a61.

.. list-table::
   :header-rows: 1
   :widths: 16 64 10

   * - Block
     - Layout
     - Area (um2)
   * - bias_mirror
     - One NMOS mirror row (dummy, T1, T2, P, R, F, T3, T4, dummy) and one PMOS
       mirror row (dummy, C1, D, L, C2, dummy), every finger a single finger with
       its source on the left, so that matched fingers carry current the same way.
       The four itest units T1 to T4 are common-centroid about R, and the two icomp
       units C1 and C2 about the D and L pair. P and F beside R, and D beside L, are
       interdigitated only. Each cascode lies on its side over its own unit. iref,
       irefr and itest leave at the left edge, ileak and icomp at the top.
     - 773
   * - leak_ota
     - The load on top (18 fingers of 10/2 with end dummies), the pair ABBA over
       BAAB with end dummies and the ten trim switches below it, and at the bottom
       one array of 40 vertical res_xhigh_po strips in which the two sides'
       segments alternate p, n, n, p between dummies. out and inn leave at the left
       edge on metal2 beside the substrate ring, inp and ibias at the right edge,
       the trim lines at the bottom on metal3.
     - 1957
   * - membrane
     - Four MIM units of 15.64 um in a 2 x 2 array on one vss bottom plate, with
       every transistor under it: the input mirror as one diffusion (dummy, diode,
       copy, copy, diode, dummy), the steered test source and its switches. vmem
       leaves the copies' shared drain upwards into a region where only vss lies
       and reaches the right edge above the array.
     - 1253
   * - threshold_comparator
     - Pair and load ABBA, each with a dummy at both ends of its own diffusion,
       tail as four 2/2 fingers beside its 2/2 diode, inp at the bottom edge.
     - 282
   * - refractory_oneshot
     - MIM timer, ramp mirror in 2/2 fingers, hold gate in two fingers with vmem on
       the shared drain, vmem at the right edge.
     - 816

The tile
--------

``layout/lif_neuron.tcl`` reads the five blocks' GDS, takes their sizes and pin
positions from Magic, places them and draws the wires between their pins with no
router. The tile is two columns either side of a 2.6 um channel that holds vmem.
The left column has the membrane at the bottom, the comparator above it, flipped
left to right, and the one-shot at the top, each with its right edge on the
channel. The right column has the bias mirror on the vss rail and the leak OTA
above it upside down, so that the two share vdd in the gap between them and the
OTA's out and inn face the channel beside its substrate ring, 6 um above its
n-well.

vmem is one metal2 trunk up the channel from the OTA's out to the one-shot's vmem,
with stubs to the membrane, to the OTA's inn and, along the 1.3 um corridor
between the membrane's vss rail and the comparator's vss side, to the
comparator's inp. The comparator is flipped so that its inp is 8 um from the
trunk and its output faces away from it. Nothing that follows the rail crosses
the channel beside the trunk. The bias currents cross the channel below it, run
along the bottom on metal3 under the membrane's pins, and irefr and icomp rise in
the free zone at the left, beside the membrane and the comparator. v_thr, a
ground-referenced input, crosses the one-shot's vmem line on metal3 on its way to
the top edge.

The vss rail runs along the bottom edge and the vdd rail along the top edge over
the whole width on metal1, so tiles abut in a row. The membrane's and the
comparator's vdd reach the top rail by a strap at the left edge, the bias mirror's
and the OTA's by a strap at the right edge. The OTA's vss, at its top, comes down
a metal2 strap at the right edge. Every signal pin is on the top or bottom edge.
The tile is 104.08 x 69.77 um (7,261 um2 in the same run, against 5,081 um2 for the
five blocks' own boxes).

vmem beside the rail
--------------------

The design review's fourth round found, on the extracted tile of commit 2f08925,
4.95 fF from vmem to vdd, 5.37 fF to the leak OTA's mirror node and 1.40 fF to iin,
most of it inside the blocks. The shapes that gave them were found in each
block's own extraction (``signoff extract``), where every coupling capacitor
names its two nets. The figures below are from the blocks' extractions before
the redraw (commit a6d642e) and after it (commit f8faebc for the leak OTA,
before its trim lengths changed, and 4f81994 for the membrane):

* In the leak OTA, the load's drain strips carried li over their whole 10 um,
  0.06 um from the mirror gates on both sides, and the out risers crossed the
  n-well's margin with the upper out track 1.2 um below the well (out to mirror
  4.87 fF, out to vdd 2.78 fF in the block's extraction). The redraw contacts the
  load's strips at their ends only, covers the substrate ring's top side and the
  well's margin with a vss plate, and routes the mirror away from out and inn
  (1.50 and 0.72 fF). What is left is the load cell's own contact strips beside
  the mirror gates and fringe from the upper out track to the well.
* In the membrane, vmem ran from the copies' strip along the top of the PMOS
  row's n-well ring on a track 0.3 um from the iin track (vdd 1.86 fF, iin
  1.40 fF). The redraw takes vmem upwards from the copies' strip into a region
  where only vss lies (1.38 and 1.26 fF). What is left is the copies' shared
  drain strip between the diode's gates and the metal4 top plates, which Magic
  couples to the well through the bottom plate.
* The bias mirror has no vmem net.

On the redrawn tile (``signoff sim signoff/lif_neuron.toml ripple --corner
ff_hot`` on commit fb2f74d) vmem has 2.32 fF to vdd, 2.05 fF to the mirror node
and 1.26 fF to iin. c_par_ff at ff_hot fell from 39.0 to 33.0 fF and the square
wave's rejection rose from 28.37 to 29.19 dB, so the PMOS cascode that the
architecture keeps in reserve was not needed.
