* ripple_rate: firing rate at 1 uA input, without and with 100 mV of ripple at 1 MHz
.include netlist/lif_neuron.spice
.include benches/references.spice

.param ripple_amplitude=0
vdd vdd 0 dc {vdd} sin({vdd} {ripple_amplitude} 1meg 2u)
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

* input: 1 uA sunk from iin from 2 us, with 1 GOhm beside it
iinput iin 0 pwl(0 0 2u 0 2.01u 1u)
rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)=0.9

.control
set num_threads=1
save v(spike) v(vdd) v(xneuron.vmem)

* mean period over twenty spikes, from the third after the input starts
tran 5n 45u

* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
meas tran rest_check avg v(xneuron.vmem) from=0 to=100n
if abs(rest_check - 0.9) > 0.05
  echo "ripple_rate: vmem at $&rest_check V before the input starts, not at rest ($sample)"
  quit 1
end

meas tran quiet_edge_first when v(spike)=0.8 rise=3 from=2u
meas tran quiet_edge_last when v(spike)=0.8 rise=23 from=2u
let rate_quiet = 20 / (quiet_edge_last - quiet_edge_first)
set rate_quiet = "$&rate_quiet"

alterparam ripple_amplitude=0.1
reset
tran 5n 45u
meas tran ripple_edge_first when v(spike)=0.8 rise=3 from=2u
meas tran ripple_edge_last when v(spike)=0.8 rise=23 from=2u
meas tran supply_peak max v(vdd) from=2u to=45u
meas tran supply_trough min v(vdd) from=2u to=45u
if (supply_peak - supply_trough) < 0.19
  echo "ripple_rate: the ripple did not reach the supply"
  quit 1
end
let rate_ripple = 20 / (ripple_edge_last - ripple_edge_first)
let shift = (rate_ripple / $rate_quiet - 1) * 100
echo "shift_pct = $&shift"
.endc
.end
