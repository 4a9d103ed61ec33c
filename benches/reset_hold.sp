* reset_hold: membrane held at V_reset with 4 uA input and the rail at its ripple trough
.include netlist/lif_neuron.spice
.include benches/references.spice

* static supply 100 mV below the corner's, the bottom of the specified ripple
vdd vdd 0 {vdd - 0.1}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

* input: 4 uA sunk from iin from 2 us, with 1 GOhm beside it
iinput iin 0 pwl(0 0 2u 0 2.01u 4u)
rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)=0.9

.control
set num_threads=1
save v(xneuron.vmem) v(spike) v(v_reset) v(vdd) v(iin)
tran 5n 8u

* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
meas tran rest_check avg v(xneuron.vmem) from=0 to=100n
if abs(rest_check - 0.9) > 0.05
  echo "reset_hold: vmem at $&rest_check V before the input starts, not at rest ($sample)"
  quit 1
end

* second half of the third hold, once the gate has pulled vmem down.
* spike must fall again, or it has stuck.
meas tran supply_level avg v(vdd) from=0.5u to=1.5u
let half = supply_level / 2
meas tran hold_start when v(spike)=$&half rise=3 from=2u
meas tran hold_end when v(spike)=$&half fall=1 from=$&hold_start
let window_start = (hold_start + hold_end) / 2
let window_end = hold_end - 20n
meas tran held_peak max v(xneuron.vmem) from=$&window_start to=$&window_end
meas tran reset_level avg v(v_reset) from=$&window_start to=$&window_end
let hold_error = (held_peak - reset_level) * 1e3
echo "hold_error_mv = $&hold_error"

* input pin at 4 uA: a one-transistor sink needs 0.4 V of it
meas tran input_pin avg v(iin) from=$&window_start to=$&window_end
echo "input_pin_v = $&input_pin"
.endc
.end
