* loop: leak follower loop gain, opened at the OTA's inn, with the neuron's loads on vmem
.include benches/references.spice

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k
rinput iin 0 1G
rtest test_en 0 1k

* the neuron's five blocks as in lif_neuron, with the follower's feedback cut
xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xleak vdd 0 ileak e_leak inn vmem leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 leak_ota
xmembrane vdd 0 iin itest test_en vmem membrane
xcomparator vdd 0 icomp vmem v_thr fire threshold_comparator
xoneshot vdd 0 irefr fire vmem v_reset spike refractory_oneshot

* loop break: DC closes through 1 TH, the AC test signal enters through 1 TF
lbreak vmem inn 1T
cinject inn inject 1T
vinject inject 0 dc 0 ac 1

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(vmem)=0.9

.control
set num_threads=1
* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
op
let rest_op = v(vmem)
if abs(rest_op - 0.9) > 0.05
  echo "loop: no proper rest, vmem $&rest_op V ($sample)"
  quit 1
end

ac dec 40 1k 1g
let loop_gain = -v(vmem) / v(inn)
let loop_db = db(loop_gain)
let loop_phase = cph(loop_gain) * 180 / pi
meas ac unity_frequency when loop_db=0 fall=1
meas ac unity_phase find loop_phase at=unity_frequency
let margin = 180 + unity_phase
echo "phase_margin_deg = $&margin"
let unity_khz = unity_frequency / 1e3
echo "unity_gain_khz = $&unity_khz"

* the same loop at the code of highest Gm, where the loop is fastest
alterparam leak_trim_code=31
reset
op
let rest_top = v(vmem)
if abs(rest_top - 0.9) > 0.05
  echo "loop: no proper rest at code 31, vmem $&rest_top V ($sample)"
  quit 1
end
ac dec 40 1k 1g
let loop_gain_top = -v(vmem) / v(inn)
let loop_db_top = db(loop_gain_top)
let loop_phase_top = cph(loop_gain_top) * 180 / pi
meas ac unity_frequency_top when loop_db_top=0 fall=1
meas ac unity_phase_top find loop_phase_top at=unity_frequency_top
let margin_top = 180 + unity_phase_top
echo "phase_margin_deg = $&margin_top"
let unity_top_khz = unity_frequency_top / 1e3
echo "unity_gain_top_khz = $&unity_top_khz"
.endc
.end
