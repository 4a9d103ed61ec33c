* Stand-in neuron: vmem follows E_leak, takes supply rises and falls with unequal gains, and sees c_coupling from vdd
.subckt lif_neuron vdd vss iref iin e_leak v_thr v_reset test_en spike
+ leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0

* follower with 100 Ohm output resistance
bfollower drive vss v = v(e_leak) + {rest_offset}
+ + {coupling_up} * max(v(vdd) - {vdd}, 0) + {coupling_down} * min(v(vdd) - {vdd}, 0)
rfollower drive vmem 100

ccoupling vdd vmem {c_coupling}
cmembrane vmem vss 1p

vspike spike vss {spike_level}
riref iref vss 1meg

.ends lif_neuron
