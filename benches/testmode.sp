* testmode: spike count of the whole neuron with the test sequencer in d_cosim
.include netlist/lif_neuron.spice
.include benches/references.spice
.include benches/sequencer.spice

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

* no outside input: the test current alone drives the membrane
rinput iin 0 1G

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron
xtester clock rst_n start bench_tester
xsequencer clock rst_n start spike test_en done count_value bench_sequencer

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)=0.9

.control
set num_threads=1
save v(clock) v(test_en) v(done) v(count_value) v(xneuron.vmem)
tran 2n 26.6u

* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
meas tran rest_check avg v(xneuron.vmem) from=0 to=100n
if abs(rest_check - 0.9) > 0.05
  echo "testmode: vmem at $&rest_check V before the test window, not at rest ($sample)"
  quit 1
end

* a window of 256 clocks, then count read once done has risen
meas tran supply_level max v(clock)
let half = supply_level / 2
meas tran window_open when v(test_en)=$&half rise=1
meas tran window_close when v(test_en)=$&half fall=1
meas tran done_rise when v(done)=$&half rise=1
let window_us = (window_close - window_open) * 1e6
echo "window_us = $&window_us"
let read_time = done_rise + 100n
meas tran count find v(count_value) at=$&read_time
.endc
.end
