* leak: membrane decay after a 50 mV step of E_leak, neuron at rest
.include netlist/lif_neuron.spice
.include benches/references.spice

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

* E_leak steps 0.875 -> 0.925 -> 0.875 V with 10 ns edges through 1 kOhm.
* Each level is held 20 us, over 12 time constants at the 1.6 us limit.
veleak eleak_source 0 pwl(0 0.875 5u 0.875 5.01u 0.925 25u 0.925 25.01u 0.875)
releak eleak_source e_leak 1k

* no input: iin idles a PMOS threshold below VDD, so it sees only 1 GOhm
rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)=0.875

.control
set num_threads=1
save v(xneuron.vmem) v(spike) v(e_leak)
tran 5n 45u

* step response for the datasheet, kept in the run folder
wrdata step.dat v(xneuron.vmem) v(e_leak)

meas tran rest_low avg v(xneuron.vmem) from=4u to=5u
meas tran rest_high avg v(xneuron.vmem) from=24u to=25u
meas tran rest_end avg v(xneuron.vmem) from=44u to=45u
meas tran spike_peak max v(spike) from=1u to=45u

* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end

* operating point check: xhigh_po can settle at a false point
if (abs(rest_low - 0.875) > 0.05) | (abs(rest_high - 0.925) > 0.05) | (spike_peak > 0.8)
  echo "leak: no proper rest, vmem $&rest_low $&rest_high V, spike peak $&spike_peak V ($sample)"
  quit 1
end

* tau from the 20% and 80% points of each settling, ln(4) apart
let rise_20 = rest_low + 0.2 * (rest_high - rest_low)
let rise_80 = rest_low + 0.8 * (rest_high - rest_low)
let fall_20 = rest_high - 0.2 * (rest_high - rest_end)
let fall_80 = rest_high - 0.8 * (rest_high - rest_end)
meas tran t_rise_20 when v(xneuron.vmem)=$&rise_20 rise=1 from=5u
meas tran t_rise_80 when v(xneuron.vmem)=$&rise_80 rise=1 from=5u
meas tran t_fall_20 when v(xneuron.vmem)=$&fall_20 fall=1 from=25u
meas tran t_fall_80 when v(xneuron.vmem)=$&fall_80 fall=1 from=25u
let tau_rise = (t_rise_80 - t_rise_20) / ln(4) * 1e6
let tau_fall = (t_fall_80 - t_fall_20) / ln(4) * 1e6
echo "tau_us = $&tau_rise"
echo "tau_us = $&tau_fall"
.endc
.end
