* model_rate: spikes of the whole neuron for an input step or a slow input ramp
.include netlist/lif_neuron.spice
.include benches/references.spice

.param e_leak_level = 0.9
.param input_start = 0
.param input_level = 2u
.param input_delay = 2u
.param input_rise = 10n
.param stop_time = 18u

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 {e_leak_level}
releak eleak_source e_leak 1k

* input held at input_start until input_delay, then brought to input_level over input_rise
iinput iin 0 pwl(0 {input_start} {input_delay} {input_start} {input_delay + input_rise} {input_level})
rinput iin 0 1G
rtest test_en 0 1k

* the input's starting level as a voltage, so that the rest check can read it
vstart start_level 0 {input_start * 1e6}

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)={e_leak_level}

.tran 5n {stop_time}

.control
set num_threads=1
save v(spike) v(xneuron.vmem) v(e_leak) v(start_level)
run

* with no input at the start, vmem must begin at E_leak
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
meas tran start_input find v(start_level) at=0
meas tran rest_check avg v(xneuron.vmem) from=0 to=100n
meas tran eleak_check avg v(e_leak) from=0 to=100n
if (start_input = 0) & (abs(rest_check - eleak_check) > 0.05)
  echo "model_rate: vmem at $&rest_check V before the input starts, not at rest ($sample)"
  quit 1
end

wrdata model_rate.dat v(spike)
.endc
.end
