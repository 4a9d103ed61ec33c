Reset hold at the ripple trough
===============================

While spike is high, the one-shot's reset gate ties vmem to V_reset (0.8 V)
and has to sink the whole input current. The gate's NMOS carries nearly all of
it, since its PMOS is kept at minimum width to keep vmem off the supply well.
The NMOS has its gate at VDD and its source at 0.8 V, so at a 1.52 V rail it
sees only 0.72 V of V_GS, with 0.8 V of source-to-body bias on top.

What failed
-----------

The first reset gate used a 15 um nfet_01v8, the width that holds 6 uA within
20 mV at ss, 0 C and a steady 1.62 V rail. At the bottom of the 100 mV ripple
(1.52 V) the same device is in weak inversion. The ``reset_hold`` block bench
(ss, 0 C, 1.52 V, 4 uA through the membrane's input mirror, fire asserted)
found vmem at 1.075 V, 275 mV above V_reset. At 6 uA it reached 1.136 V. Only
the minimum PMOS, which turns on as vmem rises, kept vmem below V_thr (1.2 V)
in the block bench. With the comparator's offset and more input current the
membrane would reach threshold, fire would stay asserted and spike would stick.

Fix
---

The hold NMOS is now a 16 um nfet_01v8_lvt. Its lower threshold restores the
drive at 0.72 V of V_GS, and a regular device wide enough to do the same would
add about 50 fF to vmem. Its junction and overlap go to ground and to the
spike node, which rests at ground, so the ripple budget on vmem is unchanged.

.. list-table:: ``reset_hold`` at ss, 0 C, 1.52 V, fire asserted
   :header-rows: 1

   * - Hold NMOS
     - Input
     - vmem
     - Error against V_reset
   * - nfet_01v8, 15/0.15
     - 4 uA
     - 1.075 V
     - 275 mV
   * - nfet_01v8, 15/0.15
     - 6 uA
     - 1.136 V
     - 336 mV
   * - nfet_01v8_lvt, 16/0.15
     - 4 uA
     - 0.816 V
     - 15.3 mV
   * - nfet_01v8_lvt, 16/0.15
     - 6 uA
     - 0.826 V
     - 25.0 mV

The 6 uA rows were run once from a copy of the bench with the input changed.
The error is measured at the gate's own v_reset pin, behind a 100 Ohm source.
