Bias mirror unit nodes
======================

The bias mirror is drawn as unit columns. Each column is one 2/4 mirror finger
with its own 4/1 cascode straight above or below it, and the mirror's drain strip
runs in metal1 into the cascode's source strip. The four itest units and the two
icomp units are therefore four and two separate mirror and cascode pairs whose
outputs are joined at the cascode drains.

What failed
-----------

The schematic joined the four itest mirror drains on one node (n_test) and the two
icomp mirror drains on another (p_comp). The first extraction of the drawn block,
``signoff extract signoff/bias_mirror.toml bias_mirror`` on the first draft of
``layout/bias_mirror.tcl`` over commit 2aff466, failed LVS. With the middle nodes
joined, the schematic reduces to one itest pair and one icomp pair after parallel
devices are merged, so it had 8 NMOS and 6 PMOS against 14 and 8 in the layout.

Fix
---

The schematic now gives every unit its own middle node (n_test1 to n_test4,
p_comp1 and p_comp2), as the layout has it. The currents are the same, since a
cascode only passes its own mirror's current, and each mirror drain is now held by
its own cascode as the reference unit's is. Joining the nodes in the layout instead would
have needed a third metal layer across the array for no electrical gain. The next
extraction matched, and the `bias` bench gave 0.501, 0.500 and 0.504 uA of ileak
at tt, ss_cold and ff_hot.
