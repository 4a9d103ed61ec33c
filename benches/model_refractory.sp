* model_refractory: refractory period and the level vmem is held at, one-shot fired as by the comparator
.include benches/references.spice

.param e_leak_level = 0.9

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 {e_leak_level}
releak eleak_source e_leak 1k

rinput iin 0 1G
rtest test_en 0 1k

* fire for 40 ns from an inverter as strong as the comparator's output stage
vfire fire_in 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 1.04u 0 1.042u {vdd})
xfire_p fire fire_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfire_n fire fire_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xleak vdd 0 ileak e_leak vmem vmem leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 leak_ota
xmembrane vdd 0 iin itest test_en vmem membrane
xoneshot vdd 0 irefr fire vmem v_reset spike refractory_oneshot

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(vmem)={e_leak_level}

.control
set num_threads=1
save v(vmem) v(e_leak) v(spike) v(vdd)
tran 1n 2.5u

* rest before the one-shot fires
meas tran rest_check avg v(vmem) from=0 to=100n
meas tran eleak_check avg v(e_leak) from=0 to=100n
if abs(rest_check - eleak_check) > 0.05
  echo "model_refractory: vmem at $&rest_check V as the run starts, not at rest"
  quit 1
end

let half = v(vdd)[0] / 2
meas tran spike_rise when v(spike)=$&half rise=1 from=0.9u
meas tran spike_fall when v(spike)=$&half fall=1 from=0.9u
let width = spike_fall - spike_rise
let hold_time = spike_fall - 20n
meas tran held_level find v(vmem) at=$&hold_time
echo "width = $&width"
echo "held = $&held_level"
.endc
.end
