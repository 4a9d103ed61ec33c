* test_sequencer in d_cosim counting a 1 MHz spike train over its 256-cycle window
* ngspice does not expand $ROOT, so run a copy with it replaced, from the repository root:
* sed "s|\$ROOT|$PWD|g" benches/sequencer.spice > build/work/seq/sequencer.spice, and this deck likewise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include sequencer.spice
.param vdd=1.8
.temp 27

vdd vdd 0 {vdd}

* spike stand-in for the one-shot, 0.4 us high at 1 MHz
vspike spike_source 0 pulse(0 {vdd} 600n 5n 5n 400n 1u)
rspike spike_source spike 1k
cspike spike 0 5f

xtester clock rst_n start bench_tester
xsequencer clock rst_n start spike test_en done count_value bench_sequencer

.control
set num_threads=1
save v(clock) v(test_en) v(done) v(count_value)
tran 2n 26.6u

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
