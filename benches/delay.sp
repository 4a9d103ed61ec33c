threshold_comparator delay from a 1 V/us membrane ramp through V_thr

vdd vdd 0 {vdd}

* 1 uA into ibias from a PMOS mirror copy
iref bias_gate 0 1u
xmref bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xmbias ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1

* V_thr through 1 kOhm
vthr thr_source 0 1.2
rthr thr_source thr 1k

* membrane ramp, 0.9 to 1.5 V at 1 V/us
vramp ramp_source 0 pwl(0 0.9 200n 0.9 800n 1.5)
rramp ramp_source vmem 1k

xdut vdd 0 ibias vmem thr fire threshold_comparator

* one-shot fire input: fire inverter and ramp discharge gate
xfire_p fire_n fire vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xfire_n fire_n fire 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1
xdischarge timer fire 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xtimer timer 0 sky130_fd_pr__cap_mim_m3_1 w=10.25 l=10.25 mf=1 m=1

* The timer rests at VDD, which the one-shot's own source holds it to.
.ic v(timer)={vdd}

.control
set num_threads=1
save vdd vmem thr fire ibias xdut.first_stage
tran 0.1n 900n

meas tran supply_level avg v(vdd) from=100n to=150n
let half = supply_level/2

* rest before the ramp
meas tran out_rest max v(fire) from=100n to=200n
meas tran first_stage_rest avg v(xdut.first_stage) from=150n to=200n
meas tran ibias_rest avg v(ibias) from=150n to=200n
let out_limit = 0.1*supply_level
let first_stage_limit = supply_level - 0.6
if out_rest > out_limit
  echo "delay: out high at rest ($&out_rest V)"
  quit 1
end
if first_stage_rest < first_stage_limit
  echo "delay: first stage not near VDD at rest ($&first_stage_rest V)"
  quit 1
end
if ibias_rest < 0.3 or ibias_rest > 1.2
  echo "delay: ibias diode at $&ibias_rest V"
  quit 1
end

* crossing to out at half VDD
meas tran threshold_cross when v(vmem)=v(thr) rise=1
meas tran out_rise when v(fire)=$&half rise=1
meas tran out_end min v(fire) from=850n to=900n
if out_end < half
  echo "delay: out not high after the ramp ($&out_end V)"
  quit 1
end
let delay_ns = (out_rise - threshold_cross)*1e9
echo "delay_ns = $&delay_ns"
.endc
.end
