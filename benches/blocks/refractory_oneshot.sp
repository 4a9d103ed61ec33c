refractory one-shot block bench: refractory period, spike, hold error, supply

vdd vdd 0 {vdd}
vdd_oneshot vdd vdd_oneshot dc 0

* bias mirror stand-in sinking 0.5 uA from ibias
iref_bias vdd bias_ref 0.5u
xref bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 ibias1 bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 ibias2 bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V_reset reference with its source impedance
vreset reset_source 0 dc 0.8
rreset1 reset_source v_reset1 100
rreset2 reset_source v_reset2 100

* fire as the comparator's output buffer drives it
vfire fire_drive 0 pwl(0 0 0.5u 0 0.501u {vdd} 0.55u {vdd} 0.551u 0 1.5u 0 1.501u {vdd} 1.55u {vdd} 1.551u 0)
xbuf_fire fire_drive 0 0 vdd vdd fire1 sky130_fd_sc_hd__buf_1

* membrane charged at 2 uA, then held and released
iin1 iin1 0 dc 2u
rin1 iin1 0 1g
rtest1 itest1 0 1g
xmem1 vdd 0 iin1 itest1 0 vmem1 membrane
x1 vdd_oneshot 0 ibias1 fire1 vmem1 v_reset1 spike1 refractory_oneshot
xload1 spike1 0 0 vdd vdd spike1_sync sky130_fd_sc_hd__buf_1

* static hold at 6 uA with fire asserted
iin2 iin2 0 dc 6u
rin2 iin2 0 1g
rtest2 itest2 0 1g
xbuf_fire2 vdd 0 0 vdd vdd fire2 sky130_fd_sc_hd__buf_1
xmem2 vdd 0 iin2 itest2 0 vmem2 membrane
x2 vdd 0 ibias2 fire2 vmem2 v_reset2 spike2 refractory_oneshot
xload2 spike2 0 0 vdd vdd spike2_sync sky130_fd_sc_hd__buf_1

.ic v(vmem1)=0.8

.control
set num_threads=1
save vmem1 spike1 fire1 v_reset1 vmem2 v_reset2 spike2 vdd_oneshot#branch x1.ramp
tran 0.5n 2.5u

* refractory period and spike
meas tran t_fire when v(fire1)=0.9 rise=1
meas tran t_spike_rise when v(spike1)=0.9 rise=1
meas tran t_spike_fall when v(spike1)=0.9 fall=1
meas tran t_spike_rise2 when v(spike1)=0.9 rise=2
meas tran t_spike_fall2 when v(spike1)=0.9 fall=2
meas tran spike_high find v(spike1) at=0.8u
meas tran spike_low find v(spike1) at=1.2u
let refractory_us = (t_spike_fall - t_spike_rise)*1e6
let refractory_second_us = (t_spike_fall2 - t_spike_rise2)*1e6
let fire_to_spike_ns = (t_spike_rise - t_fire)*1e9
print refractory_us refractory_second_us fire_to_spike_ns spike_high spike_low

* vmem during the hold at 2 uA
meas tran vmem_peak max v(vmem1) from=0.5u to=0.56u
let hold_dev = v(vmem1)-v(v_reset1)
meas tran hold_dev_2u max hold_dev from=0.6u to=0.9u
let vmem_peak_v = vmem_peak
let hold_error_2u_mv = hold_dev_2u*1e3
print vmem_peak_v hold_error_2u_mv

* supply current of the one-shot alone
meas tran i_idle avg vdd_oneshot#branch from=0.3u to=0.5u
meas tran i_cycle avg vdd_oneshot#branch from=0.5u to=1.5u
let supply_idle_ua = i_idle*1e6
let supply_firing_1mhz_ua = i_cycle*1e6
print supply_idle_ua supply_firing_1mhz_ua

* static hold at 6 uA
meas tran hold_6u find v(vmem2) at=2.5u
meas tran reset_pin_6u find v(v_reset2) at=2.5u
let hold_error_6u_mv = (hold_6u - reset_pin_6u)*1e3
print hold_error_6u_mv
.endc
.end
