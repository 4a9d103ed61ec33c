* Stand-in neuron: vmem settles on E_leak plus rest_offset, with its own rise and fall time constants
.subckt lif_neuron vdd vss iref iin e_leak v_thr v_reset test_en spike
+ leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0

* membrane of 1 pF charged by C (target - vmem) / tau
bleak vss vmem i = 1p * (v(e_leak) + {rest_offset} - v(vmem))
+ / (v(e_leak) + {rest_offset} > v(vmem) ? {tau_rise} : {tau_fall})
cmembrane vmem vss 1p

vspike spike vss {spike_level}
riref iref vss 1meg

.ends lif_neuron
