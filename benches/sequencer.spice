* Test sequencer in d_cosim, with the bridges and buffers that join it to the neuron

* Bridges switch at 0.3 and 0.7 of VDD and drive the full rail with 2 ns edges.
* The two buffers sit on a logic supply of their own, so the IP's supply current excludes them.
* count_value is the tester's reading of count[7:0], in volts equal to the count.
.subckt bench_sequencer clock rst_n start spike test_en done count_value
vlogic logic_supply 0 {vdd}
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
.model sequencer_model d_cosim simulation="$ROOT/build/cosim/test_sequencer_cosim.so" delay=1n

* spike in, test_en out
xspike_buffer spike 0 0 logic_supply logic_supply spike_buffered sky130_fd_sc_hd__buf_1
cw_spike_buffered spike_buffered 0 5f
abridge_in [clock rst_n start spike_buffered] [clock_d rst_n_d start_d spike_d] to_logic
asequencer [clock_d rst_n_d start_d spike_d]
+ [test_en_d busy_d done_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ sequencer_model
abridge_test_en [test_en_d] [test_en_dac] to_analog
rtest_en test_en_dac test_en_drive 200
xtest_en_buffer test_en_drive 0 0 logic_supply logic_supply test_en sky130_fd_sc_hd__buf_1
cw_test_en test_en 0 5f

* status read back by the tester
abridge_out [done_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [done_dac count7_dac count6_dac count5_dac count4_dac count3_dac count2_dac count1_dac count0_dac] to_analog
rdone done_dac done 200
cdone done 0 20f
bcount count_value 0 v = 128*(v(count7_dac) > {0.5*vdd}) + 64*(v(count6_dac) > {0.5*vdd})
+ + 32*(v(count5_dac) > {0.5*vdd}) + 16*(v(count4_dac) > {0.5*vdd}) + 8*(v(count3_dac) > {0.5*vdd})
+ + 4*(v(count2_dac) > {0.5*vdd}) + 2*(v(count1_dac) > {0.5*vdd}) + (v(count0_dac) > {0.5*vdd})
.ends bench_sequencer

* Tester: 10 MHz clock, reset released at 0.22 us, start at 0.52 us, each through 200 Ohm
.subckt bench_tester clock rst_n start
vclock clock_source 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclock clock_source clock 200
cclock clock 0 20f
vreset reset_source 0 pwl(0 0 220n 0 222n {vdd})
rreset reset_source rst_n 200
creset rst_n 0 20f
vstart start_source 0 pwl(0 0 520n 0 522n {vdd} 720n {vdd} 722n 0)
rstart start_source start 200
cstart start 0 20f
.ends bench_tester
