* Stand-in neuron: a free-running spike train of known period
.subckt lif_neuron vdd vss iref iin e_leak v_thr v_reset test_en spike
+ leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0

vspike spike vss pulse(0 {spike_high} {spike_start} 1n 1n {spike_width} {spike_period})

bmembrane vmem vss v = v(e_leak)
riref iref vss 1meg

.ends lif_neuron
