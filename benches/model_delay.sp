* model_delay: comparator and one-shot delay, vmem ramped through the trip point at the neuron's own slope
.include netlist/lif_neuron.spice
.include benches/references.spice

.param e_leak_level = 0.9
.param trip_level = 1.2
.param ramp_slope = 0.26e6
.param ramp_start = {trip_level - 0.1}
.param ramp_end = {1u + 0.2 / ramp_slope}

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 {e_leak_level}
releak eleak_source e_leak 1k

rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* vmem ramped 0.2 V from 0.1 V below the trip point, through 1 kOhm
vramp ramp_source 0 pwl(0 {ramp_start} 1u {ramp_start} {ramp_end} {ramp_start + 0.2})
rramp ramp_source xneuron.vmem 1k

* the trip point as a node, for the crossing measure
vtrip trip 0 {trip_level}

.tran 0.5n {ramp_end}

.control
set num_threads=1
save v(xneuron.vmem) v(spike) v(trip) v(vdd)
run
let half = v(vdd)[0] / 2
meas tran crossing when v(xneuron.vmem)=v(trip) rise=1 from=1u
meas tran spike_rise when v(spike)=$&half rise=1 from=1u
let delay = spike_rise - crossing
echo "delay = $&delay"
.endc
.end
