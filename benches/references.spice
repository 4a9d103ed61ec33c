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

* Leak trim code: every bench runs at the untrimmed code unless it alters this
.param leak_trim_code = 19

* Leak trim code, one kit buffer a bit on the neuron's own rail, so that ripple
* reaches the trim switches' gates as it will from a register on the chip.
* Each buffer's input follows either the rail or ground, by the bit of code.
.subckt bench_leak_trim vdd vss trim4 trim3 trim2 trim1 trim0 code=19
.param bit4 = {floor(code / 16)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit0 = {code - 2 * floor(code / 2)}
bbit4 in4 vss v = {bit4} * v(vdd, vss)
bbit3 in3 vss v = {bit3} * v(vdd, vss)
bbit2 in2 vss v = {bit2} * v(vdd, vss)
bbit1 in1 vss v = {bit1} * v(vdd, vss)
bbit0 in0 vss v = {bit0} * v(vdd, vss)
xbuffer4 in4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbuffer3 in3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbuffer2 in2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbuffer1 in1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbuffer0 in0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_1
.ends bench_leak_trim
