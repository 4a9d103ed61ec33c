* model_test: test current and input mirror gain into vmem held at one level
.include benches/references.spice

.param test_level = 1.0

vdd vdd 0 {vdd}
xreferences 0 iref v_thr v_reset bench_references

* test_en high from 1 us to 2 us, then 2 uA sunk from iin from 3 us
vtest test_en 0 pwl(0 0 1u 0 1.01u {vdd} 2u {vdd} 2.01u 0)
iinput iin 0 pwl(0 0 3u 0 3.01u 2u)
rinput iin 0 1G

vmembrane vmem 0 {test_level}

xbias vdd 0 iref ileak icomp irefr itest bias_mirror
xmembrane vdd 0 iin itest test_en vmem membrane

.control
set num_threads=1
save i(vmembrane)
tran 5n 4u
meas tran idle avg i(vmembrane) from=0.5u to=1u
meas tran testing avg i(vmembrane) from=1.5u to=2u
meas tran input avg i(vmembrane) from=3.5u to=4u
let test_current = testing - idle
let mirror_gain = (input - idle) / 2u
echo "test_current = $&test_current"
echo "mirror_gain = $&mirror_gain"
.endc
.end
