* Stand-in neuron: a fixed spike train, a known supply current and an ideal input mirror
.subckt lif_neuron vdd vss iref iin e_leak v_thr v_reset test_en spike
+ leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0

bmembrane vmem vss v = v(e_leak) + {rest_offset}

* input mirror: the diode and its copy each draw the input from vdd
vdiode vdd diode 0
bdiode diode iin i = 1m * (0.9 - v(iin))
fcopy vdd vss vdiode 1

* supply current at rest, and firing_current more while spike is high
irest vdd vss {rest_current}
bfiring vdd vss i = {firing_current} * v(spike) / {spike_high}

vspike spike vss pulse(0 {spike_high} {spike_start} 1n 1n {spike_width} {spike_period})
riref iref vss 1meg

.ends lif_neuron
