* power_up: spike while VDD ramps from 0 V in 2 us, no input
.include netlist/lif_neuron.spice
.include benches/references.spice

* the ramp starts 100 ns in, so the operating point is the unpowered tile;
* times are printed from the start of the ramp
vdd vdd 0 pwl(0 0 100n 0 2.1u {vdd})
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

.control
set num_threads=1
save v(vdd) v(spike) v(xneuron.vmem)
tran 2n 8u

meas tran spike_peak max v(spike) from=0 to=8u
* the time of the peak is taken where spike first rises through 99.9% of it,
* since a crossing at the maximum itself need not land on a time step
let near_peak = 0.999 * spike_peak
meas tran peak_time when v(spike)=$&near_peak rise=1 from=100n
meas tran rise_time when v(spike)=0.1 rise=1 from=100n
meas tran fall_time when v(spike)=0.1 fall=last from=100n
meas tran rail_at_peak find v(vdd) at=$&peak_time
meas tran spike_late max v(spike) from=4u to=8u
meas tran vmem_late avg v(xneuron.vmem) from=7u to=8u
let spike_from_us = (rise_time - 1e-7) * 1e6
let spike_peak_at_us = (peak_time - 1e-7) * 1e6
let spike_gone_at_us = (fall_time - 1e-7) * 1e6
echo "spike_peak_v = $&spike_peak"
echo "rail_at_peak_v = $&rail_at_peak"
echo "spike_from_us = $&spike_from_us"
echo "spike_peak_at_us = $&spike_peak_at_us"
echo "spike_gone_at_us = $&spike_gone_at_us"
echo "spike_after_ramp_v = $&spike_late"
echo "vmem_after_ramp_v = $&vmem_late"
.endc
.end
