* Stand-in tile of the whole neuron, told apart from the leaves by its leak of 3 uS
.subckt lif_neuron vdd vss iref iin e_leak v_thr v_reset test_en spike
+ leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0
cmembrane vmem vss 2p
gleak vmem vss vmem e_leak 3u
vpin iin vss 1.0
fmirror vss vmem vpin -1
riref iref vss 1meg
rspike spike vss 1meg
.ends lif_neuron
