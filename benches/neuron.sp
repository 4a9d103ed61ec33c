* neuron: whole neuron at rest, then firing at 2 uA input
.include netlist/lif_neuron.spice
.include benches/references.spice

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

* input: 2 uA sunk from iin from 6 us, with 1 GOhm beside it
iinput iin 0 pwl(0 0 6u 0 6.01u 2u)
rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)=0.9

.control
set num_threads=1
save v(xneuron.vmem) v(spike) v(e_leak) i(vdd) v(vdd)
tran 5n 30u

* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
meas tran rest_check avg v(xneuron.vmem) from=0 to=100n
if abs(rest_check - 0.9) > 0.05
  echo "neuron: vmem at $&rest_check V as the run starts, not at rest ($sample)"
  quit 1
end

* rest level: fire stuck high would hold vmem at V_reset
meas tran spike_rest max v(spike) from=1u to=6u
meas tran rest_level avg v(xneuron.vmem) from=4u to=6u
meas tran eleak_level avg v(e_leak) from=4u to=6u
let rest_offset = (rest_level - eleak_level) * 1e3
echo "rest_offset_mv = $&rest_offset"
if spike_rest > 0.8
  echo "neuron: spike high at rest"
  quit 1
end

* rate from rising edges 3 to 13 after the input starts
meas tran supply_level avg v(vdd) from=1u to=6u
let half = supply_level / 2
meas tran edge_first when v(spike)=$&half rise=3 from=6u
meas tran edge_last when v(spike)=$&half rise=13 from=6u
let rate = 10 / (edge_last - edge_first) / 1e6
echo "rate_mhz = $&rate"

* refractory period: the width of the fifth spike, while vmem is held
meas tran hold_start when v(spike)=$&half rise=5 from=6u
meas tran hold_end when v(spike)=$&half fall=1 from=$&hold_start
let refractory = (hold_end - hold_start) * 1e6
echo "refractory_us = $&refractory"

* supply current: the input mirror's diode and copy each carry the input, which is excluded
meas tran current_rest avg i(vdd) from=3u to=6u
meas tran current_firing avg i(vdd) from=$&edge_first to=$&edge_last
let supply_rest = -current_rest * 1e6
let supply_firing = (-current_firing - 2 * 2u) * 1e6
echo "supply_ua = $&supply_rest"
echo "supply_ua = $&supply_firing"
.endc
.end
