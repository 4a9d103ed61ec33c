threshold_comparator delay, rest and firing current with a 1 V/us membrane ramp
.csparam level={vdd}

* The comparator has a supply of its own, so that its current is read alone
vdd vdd 0 {vdd}
vdd_comparator vdd_comparator 0 {vdd}

* 1 uA into ibias from a PMOS mirror, as the bias mirror sources it
iref bias_gate 0 1u
xmref bias_gate bias_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xmbias ibias bias_gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1

* Threshold from the bench
vthr thr_source 0 1.2
rthr thr_source thr 10k
cthr thr 0 200f

* Membrane stand-in: 2 pF from E_leak, charged and discharged at 2 uA
* The charge stops at 1.3 V, the largest overshoot, so the firing current is read there.
cmem vmem 0 2p
imem 0 vmem pwl(0 0 100n 0 105n 2u 500n 2u 505n 0 800n 0 805n -2u 1200n -2u 1205n 0)
.ic v(vmem)=0.9

xdut vdd_comparator 0 ibias vmem thr fire threshold_comparator

* Next stage: the one-shot's fire input
xmload_n fire_bar fire 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xmload_p fire_bar fire vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
cw_fire_bar fire_bar 0 2f

.control
set num_threads=1
save vmem thr fire ibias xdut.first_stage xdut.second_stage vdd_comparator#branch
tran 0.2n 1.5u

let half = 0.5*level

* Rest and operating point
meas tran comparator_out_rest find v(fire) at=90n
meas tran comparator_first_stage_rest find v(xdut.first_stage) at=90n
meas tran comparator_ibias_v find v(ibias) at=90n
meas tran comparator_rest_i avg vdd_comparator#branch from=50n to=95n

* Firing
meas tran comparator_cross when v(vmem)=v(thr) rise=1
meas tran comparator_fire when v(fire)=$&half rise=1
meas tran comparator_vmem_at_fire find v(vmem) when v(fire)=$&half rise=1
meas tran comparator_first_stage_high find v(xdut.first_stage) at=700n
meas tran comparator_high_i avg vdd_comparator#branch from=600n to=780n

* Release as vmem falls back
meas tran comparator_uncross when v(vmem)=v(thr) fall=1
meas tran comparator_release when v(fire)=$&half fall=1
meas tran comparator_out_end find v(fire) at=1.45u

let delay_ns = (comparator_fire - comparator_cross)*1e9
let overshoot_mv = (comparator_vmem_at_fire - 1.2)*1e3
let release_ns = (comparator_release - comparator_uncross)*1e9
let rest_current_ua = -comparator_rest_i*1e6
let high_current_ua = -comparator_high_i*1e6
let out_rest_v = comparator_out_rest
let out_end_v = comparator_out_end
let first_stage_rest_v = comparator_first_stage_rest
let first_stage_high_v = comparator_first_stage_high
let ibias_v = comparator_ibias_v
print delay_ns overshoot_mv release_ns rest_current_ua high_current_ua out_rest_v out_end_v first_stage_rest_v first_stage_high_v ibias_v
.endc
.end
