* testmode: spike count of the whole neuron with the test sequencer in d_cosim
.include netlist/lif_neuron.spice
.include benches/references.spice
.csparam level={vdd}

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

* no outside input: the test current alone drives the membrane
rinput iin 0 1G

xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike lif_neuron

* Tester: 10 MHz clock, reset, start, each through 200 Ohm with 2 ns edges
vclock clock_source 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclock clock_source clock 200
cclock clock 0 20f
vreset reset_source 0 pwl(0 0 220n 0 222n {vdd})
rreset reset_source rst_n 200
creset rst_n 0 20f
vstart start_source 0 pwl(0 0 520n 0 522n {vdd} 720n {vdd} 722n 0)
rstart start_source start 200
cstart start 0 20f

* Sequencer with its bridges and buffers
* The buffers sit on a logic supply of their own, so that the IP's supply current excludes them.
vlogic logic_supply 0 {vdd}
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n
.model sequencer_model d_cosim simulation="$ROOT/build/cosim/test_sequencer_cosim.so" delay=1n
xspike_buffer spike 0 0 logic_supply logic_supply spike_buffered sky130_fd_sc_hd__buf_1
cw_spike_buffered spike_buffered 0 5f
abridge_in [clock rst_n start spike_buffered] [clock_d rst_n_d start_d spike_d] to_logic
asequencer [clock_d rst_n_d start_d spike_d]
+ [test_en_d busy_d done_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ sequencer_model
abridge_test_en [test_en_d] [test_en_dac] to_analog
rtest_en test_en_dac test_en_drive 200
xtest_en_buffer test_en_drive 0 0 logic_supply logic_supply test_en sky130_fd_sc_hd__buf_1

* Status read back by the tester
abridge_out [done_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [done_dac count7_dac count6_dac count5_dac count4_dac count3_dac count2_dac count1_dac count0_dac] to_analog
rdone done_dac done 200
cdone done 0 20f
rcount7 count7_dac count7 200
ccount7 count7 0 20f
rcount6 count6_dac count6 200
ccount6 count6 0 20f
rcount5 count5_dac count5 200
ccount5 count5 0 20f
rcount4 count4_dac count4 200
ccount4 count4 0 20f
rcount3 count3_dac count3 200
ccount3 count3 0 20f
rcount2 count2_dac count2 200
ccount2 count2 0 20f
rcount1 count1_dac count1 200
ccount1 count1 0 20f
rcount0 count0_dac count0 200
ccount0 count0 0 20f

.control
set num_threads=1
save v(spike) v(xneuron.vmem) test_en done count7 count6 count5 count4 count3 count2 count1 count0
tran 2n 26.6u

* Window and done
let half = 0.5*level
meas tran sequencer_en_rise when v(test_en)=$&half rise=1
meas tran sequencer_en_fall when v(test_en)=$&half fall=1
meas tran sequencer_done_rise when v(done)=$&half rise=1

* Count read after done
meas tran sequencer_bit7 find v(count7) at=26.5u
meas tran sequencer_bit6 find v(count6) at=26.5u
meas tran sequencer_bit5 find v(count5) at=26.5u
meas tran sequencer_bit4 find v(count4) at=26.5u
meas tran sequencer_bit3 find v(count3) at=26.5u
meas tran sequencer_bit2 find v(count2) at=26.5u
meas tran sequencer_bit1 find v(count1) at=26.5u
meas tran sequencer_bit0 find v(count0) at=26.5u

let window_us = (sequencer_en_fall - sequencer_en_rise)*1e6
let done_us = sequencer_done_rise*1e6
let upper = 128*(sequencer_bit7 gt half) + 64*(sequencer_bit6 gt half) + 32*(sequencer_bit5 gt half) + 16*(sequencer_bit4 gt half)
let lower = 8*(sequencer_bit3 gt half) + 4*(sequencer_bit2 gt half) + 2*(sequencer_bit1 gt half) + (sequencer_bit0 gt half)
* count reads as missing, not as a number, when done never rose
let count = upper + lower + 0*sequencer_done_rise
print window_us done_us count
.endc
.end
