Test current kick
=================

The membrane's 2 uA test current is a PMOS copy of a diode that the bias
mirror's itest sink pulls on. test_en decides whether that current reaches
vmem. Whatever charge moves onto vmem at an edge of test_en, beyond the step
of the current itself, shifts the membrane at the start and end of every test
window, and the model does not carry it.

What failed
-----------

The first test source switched the sources of both the diode and the copy and
put a minimum switch between the copy and vmem. While test_en was low the
diode had no current path, so the sink pulled itest to ground and the copy's
gate sat at 0 V. At turn-on the copy started fully on and dumped its gate
charge into vmem until the diode pulled itest back up.

The ``kick`` bench measures this. It holds vmem at 0.9 V with a voltage
source, sinks itest through four 2/4 NMOS units from a 0.5 uA reference as the
bias mirror does, drives test_en through a kit buffer, and integrates the
holding source's current around each edge less an ideal step. The charge is
divided by the membrane's own capacitance from an AC run in the same deck.
Run on the first schematic (commit cf66ced) with ``signoff sim`` at each
corner, from a copy of the bench whose operating-point check on the diode was
relaxed because that diode collapses by design, it gave:

.. list-table:: ``kick`` on the first test source, schematic
   :header-rows: 1

   * - Corner
     - Turn-on
     - Turn-off
   * - tt
     - 89.7 mV
     - 0.07 mV
   * - ss_cold
     - 44.9 mV
     - 0.07 mV
   * - ff_hot
     - 171.1 mV
     - 0.09 mV

The design review had the turn-on kick at 99 to 193 mV with vmem left
floating in the neuron. The project's row allows 10 mV either way.

Fix
---

The diode and the copy now conduct at all times, so the copy's gate never
moves. test_en only steers the copy's drain, through two equal minimum PMOS
switches, either into vmem or into test_dump, a node that a 0.42/3 NMOS diode
holds at 0.89 to 0.96 V over the corners, close to where vmem sits. The copy's
drain therefore moves by a few tens of millivolts at an edge, and only the
switch's 0.13 um2 outer drain is on vmem while idle.

The cost is a standing current of about 4 uA (2 uA in the diode from the sink
and 2 uA from the copy into test_dump) whenever the bias mirror runs, measured
by the ``kick`` bench as idle_supply_ua. On the schematic (commit bdd9b8a) the
same bench gives -0.09 to 0.08 mV at each edge at every corner.
