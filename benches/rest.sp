* rest: resting offset, V_rest minus E_leak, with no input
.include netlist/lif_neuron.spice
.include benches/references.spice

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

* no input: iin idles a PMOS threshold below VDD, so it sees only 1 GOhm
rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)=0.9

.control
set num_threads=1
save v(xneuron.vmem) v(e_leak) v(spike)

* settle from the operating point for three time constants
tran 10n 3u

* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
meas tran rest_check avg v(xneuron.vmem) from=0 to=100n
if abs(rest_check - 0.9) > 0.05
  echo "rest: vmem at $&rest_check V as the run starts, not at rest ($sample)"
  quit 1
end

meas tran spike_peak max v(spike)
if spike_peak > 0.8
  echo "rest: the neuron fired with no input"
  quit 1
end
meas tran rest_level avg v(xneuron.vmem) from=2u to=3u
meas tran eleak_level avg v(e_leak) from=2u to=3u
let offset = (rest_level - eleak_level) * 1e3
echo "offset_mv = $&offset"
.endc
.end
