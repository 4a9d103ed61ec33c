* ripple: resting potential against 100 mV of supply ripple, 10 kHz to 10 MHz and a 30 kHz square
.include netlist/lif_neuron.spice
.include benches/references.spice

* supply: DC until 5 us, then a 100 mV peak sine, or a 100 mV peak square with 2 ns
* edges built from one step up and a train of steps down twice as tall
.param ripple_frequency=10e3 sine_amplitude=0.1 square_amplitude=0 square_period={1 / 30e3}
vdd vdd square_top dc {vdd} ac 0 sin({vdd} {sine_amplitude} {ripple_frequency} 5u)
vsquare_up square_top square_bottom pulse(0 {square_amplitude} 5u 2n 2n 1 2)
vsquare_down square_bottom 0 pulse(0 {-2 * square_amplitude} {5u + square_period / 2} 2n 2n {square_period / 2 - 2n} {square_period})
xreferences 0 iref v_thr v_reset bench_references
xload 0 spike bench_spike_load

veleak eleak_source 0 0.9
releak eleak_source e_leak 1k

* no input: iin follows VDD, so it sees only 1 GOhm
rinput iin 0 1G
rtest test_en 0 1k

xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
xneuron vdd 0 iref iin e_leak v_thr v_reset test_en spike leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 lif_neuron

* admittance probe on vmem, used only in the AC runs
iprobe 0 xneuron.vmem dc 0 ac 0

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(xneuron.vmem)=0.9

.control
set num_threads=1
save v(xneuron.vmem) v(spike)

* vmem to VDD coupling at 10 MHz, where the leak loop no longer acts.
* c_par is Im(H * Y) / w, with H = vmem/vdd open and Y the admittance seen at vmem.
* mismatch draws name their seed when they fail
set sample = "nominal devices"
if $?seed
  set sample = "mismatch seed $seed"
end
op
let rest_op = v(xneuron.vmem)
if abs(rest_op - 0.9) > 0.05
  echo "ripple: no proper rest, vmem $&rest_op V ($sample)"
  quit 1
end
alter @vdd[acmag] = 1
ac lin 1 10meg 10meg
let transfer_re = real(v(xneuron.vmem))
let transfer_im = imag(v(xneuron.vmem))
set transfer_re = "$&transfer_re"
set transfer_im = "$&transfer_im"
alter @vdd[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10meg 10meg
let admittance = 1 / v(xneuron.vmem)
let transfer = $transfer_re + j($transfer_im)
let c_par = imag(transfer * admittance) / (2 * pi * 10e6) * 1e15
echo "c_par_ff = $&c_par"

* one run a tone, 1, 2 and 5 a decade, each for three periods or 10 us
set frequencies = ( 10e3 20e3 50e3 100e3 200e3 500e3 1e6 2e6 5e6 10e6 )
set steps = ( 0.5u 0.25u 0.1u 50n 25n 10n 5n 2.5n 2n 2n )
set stops = ( 305u 155u 65u 35u 20u 15u 15u 15u 15u 15u )
foreach k 1 2 3 4 5 6 7 8 9 10
  alterparam ripple_frequency=$frequencies[$k]
  reset
  tran $steps[$k] $stops[$k] 0 $steps[$k]
  meas tran rest_$k avg v(xneuron.vmem) from=3u to=5u
  meas tran high_$k max v(xneuron.vmem) from=5u to=$stops[$k]
  meas tran low_$k min v(xneuron.vmem) from=5u to=$stops[$k]
  meas tran spike_$k max v(spike) from=1u to=$stops[$k]
  if spike_$k > 0.8
    echo "ripple: the neuron fired at $frequencies[$k] Hz"
    quit 1
  end
  let deviation = (high_$k - low_$k) / 2 + abs((high_$k + low_$k) / 2 - rest_$k)
  let rejection = 20 * log10(0.1 / deviation)
  echo "rejection_db = $&rejection"
end

* supply steps from the logic: two periods of the square, whose edges couple
* straight through C_par before the leak loop can act
alterparam sine_amplitude=0
alterparam square_amplitude=0.1
reset
tran 5n 75u 0 5n
meas tran rest_square avg v(xneuron.vmem) from=3u to=5u
meas tran high_square max v(xneuron.vmem) from=5u to=75u
meas tran low_square min v(xneuron.vmem) from=5u to=75u
meas tran rail_high max v(vdd) from=5u to=75u
meas tran rail_low min v(vdd) from=5u to=75u
meas tran spike_square max v(spike) from=1u to=75u
if spike_square > 0.8
  echo "ripple: the neuron fired under the square"
  quit 1
end
if abs(rail_high - rail_low - 0.2) > 0.005
  echo "ripple: the square spans $&rail_low to $&rail_high V"
  quit 1
end
let deviation_square = (high_square - low_square) / 2 + abs((high_square + low_square) / 2 - rest_square)
let rejection_square = 20 * log10(0.1 / deviation_square)
echo "rejection_db = $&rejection_square"
.endc
.end
