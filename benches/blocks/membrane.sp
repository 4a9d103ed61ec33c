membrane block bench: charge rate, test source, mirror compliance, capacitance to vdd

vdd vdd 0 {vdd}

* bias mirror stand-in sinking 2 uA from itest
iref_test vdd test_ref 2u
xref test_ref test_ref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink1 itest1 test_ref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink2 itest2 test_ref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 itest3 test_ref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 itest4 test_ref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vitest5 itest5 itest5_sink dc 0
xsink5 itest5_sink test_ref 0 0 sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test_en from the sequencer's output buffer
vtest_drive test_drive 0 pwl(0 0 100n 0 101n {vdd} 1.4u {vdd} 1.401u 0)
xbuf_test test_drive 0 0 vdd vdd test_en2 sky130_fd_sc_hd__buf_1
vtest_low test_low 0 0
xbuf_low test_low 0 0 vdd vdd test_en1 sky130_fd_sc_hd__buf_1

* comparator and leak OTA inputs on vmem
cload1 vmem1 0 10f
cload2 vmem2 0 10f

* charge from the input mirror at 2 uA
iin1 iin1 0 pwl(0 0 100n 0 101n 2u)
rin1 iin1 0 1g
x1 vdd 0 iin1 itest1 test_en1 vmem1 membrane

* charge from the test source alone
rin2 iin2 0 1g
x2 vdd 0 iin2 itest2 test_en2 vmem2 membrane

* vmem forced for the static currents
iin3 iin3 0 dc 2u
rin3 iin3 0 1g
vtest3 test_en3 0 dc 0
vforce vmem3 0 dc 1.0
x3 vdd 0 iin3 itest3 test_en3 vmem3 membrane
rin5 iin5 0 1g
vsense5 vmem3 vmem5 dc 0
x5 vdd 0 iin5 itest5 vdd vmem5 membrane

* capacitance to vdd: vmem at rest with ripple on its own rail
vdd4 vdd4 0 dc {vdd} ac 0
rin4 iin4 0 1g
rmem4 vmem4 0 1g
iprobe4 0 vmem4 dc 0 ac 0
x4 vdd4 0 iin4 itest4 0 vmem4 membrane
cload4 vmem4 0 10f

.ic v(vmem1)=0.3 v(vmem2)=0.3

.control
set num_threads=1
save vmem1 vmem2 iin1 itest2 iin3 vforce#branch vsense5#branch vitest5#branch vmem4

* charge rate and the test source
tran 1n 1.6u
meas tran t_in_lo when v(vmem1)=0.5 rise=1
meas tran t_in_hi when v(vmem1)=1.1 rise=1
meas tran t_test_lo when v(vmem2)=0.5 rise=1
meas tran t_test_hi when v(vmem2)=1.1 rise=1
meas tran iin_idle_v find v(iin1) at=50n
meas tran iin_on_v find v(iin1) at=1u
meas tran itest_on_v find v(itest2) at=1u
meas tran itest_off_v find v(itest2) at=1.6u
let charge_rate_v_per_us = 0.6/(t_in_hi - t_in_lo)/1e6
let test_rate_v_per_us = 0.6/(t_test_hi - t_test_lo)/1e6
print charge_rate_v_per_us test_rate_v_per_us

* input mirror and test source against vmem
dc vforce 0.3 1.5 0.01
let mirror_out = vforce#branch + vsense5#branch
let test_out = -vsense5#branch
meas dc mirror_2u_at_0v8 find mirror_out at=0.8
meas dc mirror_2u_at_1v3 find mirror_out at=1.3
meas dc test_at_0v8 find test_out at=0.8
meas dc test_at_1v3 find test_out at=1.3
let mirror_ratio_2u = mirror_2u_at_0v8/2u
let test_current_ua = test_at_0v8*1e6
let test_current_1v3_ua = test_at_1v3*1e6
meas dc test_ref_at_0v8 find vitest5#branch at=0.8
let test_ratio = test_at_0v8/test_ref_at_0v8
print mirror_ratio_2u test_current_ua test_current_1v3_ua test_ratio

alter iin3 dc=4u
dc vforce 0.3 1.5 0.01
let mirror_out4 = vforce#branch + vsense5#branch
meas dc mirror_4u_at_0v8 find mirror_out4 at=0.8
meas dc mirror_4u_at_1v3 find mirror_out4 at=1.3
let mirror_ratio_4u = mirror_4u_at_0v8/4u
let compliance_loss_pct = (mirror_4u_at_0v8 - mirror_4u_at_1v3)/mirror_4u_at_0v8*100
print mirror_ratio_4u compliance_loss_pct

* test source off, input at zero
* The input mirror still passes what the 1 GOhm bench resistor draws at idle, so that is taken out.
alter iin3 dc=0
dc vforce 0.3 1.5 0.01
let off_out = vforce#branch + vsense5#branch - v(iin3)/1e9
meas dc off_at_1v3 find off_out at=1.3
let test_off_pa = off_at_1v3*1e12
print test_off_pa

* total capacitance from a current probe, then ripple coupling from vdd
alter iprobe4 ac=1
ac dec 10 100k 100meg
let ztot = abs(v(vmem4))
meas ac z_1meg find ztot at=1meg
let c_mem = 1/(2*pi*1e6*z_1meg)
set c_mem_value = "$&c_mem"
alter iprobe4 ac=0
alter vdd4 ac=1
ac dec 10 100k 100meg
let gain = abs(v(vmem4))
meas ac gain_1meg find gain at=1meg
meas ac gain_10meg find gain at=10meg
let c_mem_pf = $c_mem_value*1e12
let c_par_ff = c_mem_pf*1e3*gain_1meg/(1 - gain_1meg)
let rejection_1meg_db = -20*log10(gain_1meg)
let rejection_10meg_db = -20*log10(gain_10meg)
print c_mem_pf c_par_ff rejection_1meg_db rejection_10meg_db
.endc
.end
