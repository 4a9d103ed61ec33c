* tau: leak OTA alone as a follower into a 2 pF membrane, 50 mV steps of E_leak

.include benches/references.spice
.param leak_trim_code = 19

vdd vdd 0 {vdd}

* 0.5 uA into ibias from a PMOS mirror copy
iref bias_gate 0 0.5u
xmref bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xmbias ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1

* E_leak steps 0.875 -> 0.925 -> 0.875 V with 10 ns edges through 1 kOhm.
* Each level is held 20 us, over 12 time constants at the 1.6 us limit.
veleak eleak_source 0 pwl(0 0.875 5u 0.875 5.01u 0.925 25u 0.925 25.01u 0.875)
releak eleak_source inp 1k

x1 vdd 0 ibias inp out out trim4 trim3 trim2 trim1 trim0 leak_ota

* trim code from kit buffers on the rail
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 bench_leak_trim code={leak_trim_code}

* membrane
xmembrane out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 mf=1 m=1

* threshold comparator's input device on vmem, two fingers of its pair
vcomp_tail comp_tail 0 0.5
xcomp_a vdd out comp_tail 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xcomp_b vdd out comp_tail 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(out)=0.875

.control
set num_threads=1
save v(vdd) v(ibias) v(inp) v(out) v(x1.tail)
tran 5n 45u

* operating point before the step
meas tran rail avg v(vdd) from=4u to=5u
meas tran bias_level avg v(ibias) from=4u to=5u
meas tran tail_level avg v(x1.tail) from=4u to=5u
meas tran inp_low avg v(inp) from=4u to=5u
meas tran rest_low avg v(out) from=4u to=5u
meas tran rest_high avg v(out) from=24u to=25u
meas tran rest_end avg v(out) from=44u to=45u
let offset_mv = (rest_low - inp_low) * 1000
if bias_level < 0.3 or bias_level > 1.1
  echo "tau: ibias diode at $&bias_level V"
  quit 1
end
if tail_level < 0.1 or tail_level > inp_low - 0.3
  echo "tau: tail node at $&tail_level V"
  quit 1
end
if abs(offset_mv) > 20
  echo "tau: out $&offset_mv mV away from inp at rest"
  quit 1
end
if abs(rest_high - 0.925) > 0.02 or abs(rest_end - 0.875) > 0.02
  echo "tau: out did not settle to E_leak ($&rest_high V, $&rest_end V)"
  quit 1
end

* tau from the 20% and 80% points of each settling, ln(4) apart
let rise_20 = rest_low + 0.2 * (rest_high - rest_low)
let rise_80 = rest_low + 0.8 * (rest_high - rest_low)
let fall_20 = rest_high - 0.2 * (rest_high - rest_end)
let fall_80 = rest_high - 0.8 * (rest_high - rest_end)
meas tran t_rise_20 when v(out)=$&rise_20 rise=1 from=5u
meas tran t_rise_80 when v(out)=$&rise_80 rise=1 from=5u
meas tran t_fall_20 when v(out)=$&fall_20 fall=1 from=25u
meas tran t_fall_80 when v(out)=$&fall_80 fall=1 from=25u
let tau_rise = (t_rise_80 - t_rise_20) / ln(4) * 1e6
let tau_fall = (t_fall_80 - t_fall_20) / ln(4) * 1e6
echo "tau_us = $&tau_rise"
echo "tau_us = $&tau_fall"
.endc
.end
