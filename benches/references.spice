* Bench references: the outside world of allquietneuron

* Ground-referenced threshold and reset levels, each through 1 kOhm.
* The 0.5 uA reference current has 1 GOhm beside it.
.subckt bench_references vss iref v_thr v_reset
vthreshold threshold_source vss 1.2
rthreshold threshold_source v_thr 1k
vreset reset_source vss 0.8
rreset reset_source v_reset 1k
ireference vss iref 0.5u
rreference iref vss 1G
.ends bench_references

* Spike load: the buffer that takes spike to the sequencer.
* It sits on the logic's own supply, so the IP's supply current excludes it.
.subckt bench_spike_load vss spike
vlogic logic_supply vss {vdd}
xbuffer spike vss vss logic_supply logic_supply spike_buffered sky130_fd_sc_hd__buf_1
.ends bench_spike_load
