* lif_neuron: the five leaf blocks of allquietneuron

.subckt lif_neuron vdd vss iref iin e_leak v_thr v_reset test_en spike
+ leak_trim[4] leak_trim[3] leak_trim[2] leak_trim[1] leak_trim[0]

* bias currents
xbias vdd vss iref ileak icomp irefr itest bias_mirror

* leak follower, membrane and input
xleak vdd vss ileak e_leak vmem vmem
+ leak_trim[4] leak_trim[3] leak_trim[2] leak_trim[1] leak_trim[0] leak_ota
xmembrane vdd vss iin itest test_en vmem membrane

* threshold and reset
xcomparator vdd vss icomp vmem v_thr fire threshold_comparator
xoneshot vdd vss irefr fire vmem v_reset spike refractory_oneshot

.ends lif_neuron
