* oneshot: refractory period of the one-shot alone, holding a 2 pF membrane at V_reset

vdd vdd 0 {vdd}

* bias mirror stand-in, sinks 0.5 uA
iref vdd bias_ref 0.5u
xref bias_ref bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink ibias bias_ref 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* V_reset through 1 kOhm
vreset reset_source 0 dc 0.8
rreset reset_source v_reset 1k

* membrane resting near 1.2 V
vrest rest_source 0 dc 1.2
rrest rest_source vmem 1meg
xmembrane vmem 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1

* fire from the comparator's output inverter, 40 ns wide
vfire fire_in 0 pwl(0 {vdd} 0.5u {vdd} 0.502u 0 0.54u 0 0.542u {vdd})
xfire_p fire fire_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfire_n fire fire_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

x1 vdd 0 ibias fire vmem v_reset spike refractory_oneshot

* spike load: input stage of sky130_fd_sc_hd__buf_1
xload_p spike_n spike vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.79 L=0.15 nf=1 ad=0.229 as=0.229 pd=2.16 ps=2.16
xload_n spike_n spike 0 0 sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 nf=1 ad=0.151 as=0.151 pd=1.62 ps=1.62
xout_p spike_buffered spike_n vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.79 L=0.15 nf=1 ad=0.229 as=0.229 pd=2.16 ps=2.16
xout_n spike_buffered spike_n 0 0 sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 nf=1 ad=0.151 as=0.151 pd=1.62 ps=1.62

.control
set num_threads=1
save v(vdd) v(ibias) v(fire) v(vmem) v(v_reset) v(spike) v(x1.ramp)
tran 1n 2u

* operating point before fire
meas tran rail find v(vdd) at=0.45u
meas tran bias_level find v(ibias) at=0.45u
meas tran ramp_rest find v(x1.ramp) at=0.45u
meas tran spike_rest find v(spike) at=0.45u
meas tran vmem_rest find v(vmem) at=0.45u
let bias_vsg = rail - bias_level
if bias_vsg < 0.2 or bias_vsg > 1.0 or bias_level < 0.3
  echo "oneshot: bias diode at $&bias_vsg V of V_SG, ibias at $&bias_level V"
  quit 1
end
if ramp_rest < 0.8 * rail or spike_rest > 0.1 * rail
  echo "oneshot: timer not at rest (ramp $&ramp_rest V, spike $&spike_rest V)"
  quit 1
end
if abs(vmem_rest - 1.2) > 0.02
  echo "oneshot: membrane at $&vmem_rest V before fire, not 1.2 V"
  quit 1
end

* spike width at half the rail
let half = rail / 2
meas tran spike_rise when v(spike)=$&half rise=1 from=0.45u
meas tran spike_fall when v(spike)=$&half fall=1 from=0.45u

* the gate must have pulled the membrane to V_reset
let hold_time = (spike_rise + spike_fall) / 2
meas tran vmem_held find v(vmem) at=$&hold_time
meas tran reset_pin find v(v_reset) at=$&hold_time
if abs(vmem_held - reset_pin) > 0.05
  echo "oneshot: vmem at $&vmem_held V in the hold, v_reset at $&reset_pin V"
  quit 1
end

let refractory = (spike_fall - spike_rise) * 1e6
echo "refractory_us = $&refractory"
.endc
.end
