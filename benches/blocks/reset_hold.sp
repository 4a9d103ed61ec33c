reset hold at the ripple trough: rail 100 mV below the corner's, 4 uA into vmem

vdd vdd 0 {vdd - 0.1}

* bias mirror stand-in sinking 0.5 uA from ibias
iref_bias vdd bias_ref 0.5u
xref bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vreset reset_source 0 dc 0.8
rreset reset_source v_reset 100

* fire held asserted, as the comparator leaves it while vmem is above threshold
xbuf_fire vdd 0 0 vdd vdd fire sky130_fd_sc_hd__buf_1

iin iin 0 dc 4u
rin iin 0 1g
rtest itest 0 1g
xmem vdd 0 iin itest 0 vmem membrane
xoneshot vdd 0 ibias fire vmem v_reset spike refractory_oneshot
xload spike 0 0 vdd vdd spike_sync sky130_fd_sc_hd__buf_1

.control
set num_threads=1
op
let hold_error_mv = (v(vmem) - v(v_reset))*1e3
let vmem_v = v(vmem)
let spike_v = v(spike)
let vmem_below_threshold_mv = (1.2 - v(vmem))*1e3
print hold_error_mv vmem_v spike_v vmem_below_threshold_mv
.endc
.end
