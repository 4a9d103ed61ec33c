* model_sweep: current into vmem from every block of the neuron against vmem, no input
.include netlist/lif_neuron.spice
.include benches/references.spice

.param e_leak_level = 0.9
.param sweep_low = -0.6
.param sweep_high = 0.5
.param sweep_step = 0.005

vdd vdd 0 {vdd}
xreferences 0 iref v_thr_unused v_reset bench_references
xload 0 spike bench_spike_load

* V_thr near the rail, so that the one-shot never holds vmem during the sweep
vthreshold v_thr 0 {vdd - 0.05}

veleak eleak_source 0 {e_leak_level}
releak eleak_source e_leak 1k

* no input
rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* vmem forced, so the source's current is what the blocks put into vmem
vmembrane xneuron.vmem 0 {e_leak_level}
.dc vmembrane {e_leak_level + sweep_low} {e_leak_level + sweep_high} {sweep_step}

.control
set num_threads=1
run
let into_vmem = i(vmembrane)
wrdata model_sweep.dat into_vmem
.endc
.end
