* Stand-in neuron: vmem held above V_reset by known steps while spike is high
.subckt lif_neuron vdd vss iref iin e_leak v_thr v_reset test_en spike
+ leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0

* spike train, stuck high from stuck_after
vtrain train vss pulse(0 1 {spike_start} 1n 1n {spike_width} {spike_period})
vstuck stuck vss pulse(0 1 {stuck_after} 1n 1n 1 2)
bspike spike vss v = {spike_high} * max(v(train), v(stuck))

* held vmem: pull_level over the first 100 ns, early_level, then late_level from 290 ns
vpull pull vss pulse(0 1 {spike_start} 1n 1n 100n {spike_period})
vlate late vss pulse(0 1 {spike_start + 290n} 1n 1n {spike_width - 290n} {spike_period})
bmembrane vmem vss v = v(spike) > {spike_high / 2}
+ ? v(v_reset) + (v(pull) > 0.5 ? {pull_level} : (v(late) > 0.5 ? {late_level} : {early_level}))
+ : v(e_leak)

riref iref vss 1meg

.ends lif_neuron
