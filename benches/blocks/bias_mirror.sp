* bias_mirror block bench: output currents into their loads, compliance, supply

* Supplies
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Bench reference, 1 GOhm output resistance
Iref 0 iref 0.5u
Rref iref 0 1G
Xbias vdd_bias 0 iref ileak icomp irefr itest bias_mirror

* Next stages
* ileak feeds the real leak OTA as a follower about e_leak. The comparator's
* NMOS diode and the PMOS diodes of the one-shot and the membrane's test
* source are stand-ins of the kit's devices until those cells land.
Vm_leak ileak ileak_m 0
Ve e_leak_src 0 0.9
Re e_leak_src e_leak 1k
* leak trim at the untrimmed code from kit buffers on the rail
.include benches/references.spice
Xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
Xleak vdd 0 ileak_m e_leak vmem vmem leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 leak_ota
XCmem1 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem2 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem3 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem4 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Vm_comp icomp icomp_m 0
Xcomp_diode icomp_m icomp_m 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vm_refr irefr_m irefr 0
Xrefr_diode irefr_m irefr_m vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vm_test itest_m itest 0
Xtest_diode itest_m itest_m vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Second copy with every output held by a voltage for the compliance sweeps
Iref2 0 iref2 0.5u
Rref2 iref2 0 1G
Xbias2 vdd 0 iref2 c_leak c_comp c_refr c_test bias_mirror
Vb_leak b_leak 0 0.7
Vs_leak c_leak b_leak 0
Vb_comp b_comp 0 0.7
Vs_comp c_comp b_comp 0
Vb_refr b_refr 0 {vdd-0.9}
Vs_refr c_refr b_refr 0
Vb_test b_test 0 {vdd-0.9}
Vs_test c_test b_test 0

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(vmem)=0.9

.control
set num_threads=1
op

* Operating point check
* xhigh_po can settle on a false operating point, so every node is held to
* the rails before a figure is printed.
let rail = v(vdd)
if v(xbias.ngate) < 0.4 | v(xbias.ngate) > 0.9 | v(iref) > rail | v(xbias.pgate) < rail - 1.0 | v(xbias.pgate) > rail - 0.3 | v(xbias.pcas) < 0.3 | v(vmem) < 0.8 | v(vmem) > 1.0
  echo "bias_mirror: operating point out of range"
  print v(iref) v(xbias.ngate) v(xbias.pgate) v(xbias.pcas) v(vmem)
  quit 1
end
let iref_v = v(iref)
let ileak_diode_v = v(ileak)
let icomp_diode_v = v(icomp)
let irefr_diode_v = v(irefr)
let itest_diode_v = v(itest)
print iref_v ileak_diode_v icomp_diode_v irefr_diode_v itest_diode_v

* Currents into the next stages
let ileak_ua = i(Vm_leak) * 1e6
let icomp_ua = i(Vm_comp) * 1e6
let irefr_ua = i(Vm_refr) * 1e6
let itest_ua = i(Vm_test) * 1e6
let supply_ua = -i(Vdd_bias) * 1e6
let supply_with_reference_ua = supply_ua + 0.5
print ileak_ua icomp_ua irefr_ua itest_ua supply_ua supply_with_reference_ua

* Compliance of the sourcing outputs, 0.55 to 0.85 V
dc Vs_leak -0.15 0.15 0.01
meas dc leak_high max i(Vs_leak)
meas dc leak_low min i(Vs_leak)
meas dc leak_mid find i(Vs_leak) at=0
let ileak_spread_pct = abs((leak_high - leak_low) / leak_mid) * 100
print ileak_spread_pct
dc Vs_comp -0.15 0.15 0.01
meas dc comp_high max i(Vs_comp)
meas dc comp_low min i(Vs_comp)
meas dc comp_mid find i(Vs_comp) at=0
let icomp_spread_pct = abs((comp_high - comp_low) / comp_mid) * 100
print icomp_spread_pct

* Compliance of the sinking outputs, diodes of 0.65 to 1.15 V below the rail
dc Vs_refr -0.25 0.25 0.01
meas dc refr_high max i(Vs_refr)
meas dc refr_low min i(Vs_refr)
meas dc refr_mid find i(Vs_refr) at=0
let irefr_spread_pct = abs((refr_high - refr_low) / refr_mid) * 100
print irefr_spread_pct
dc Vs_test -0.25 0.25 0.01
meas dc test_high max i(Vs_test)
meas dc test_low min i(Vs_test)
meas dc test_mid find i(Vs_test) at=0
let itest_spread_pct = abs((test_high - test_low) / test_mid) * 100
print itest_spread_pct

* itest pulled to ground must leave the other outputs alone
dc Vs_test -0.9 0 0.9
meas dc leak_at_test_low find i(Vs_leak) at=-0.9
meas dc leak_at_test_high find i(Vs_leak) at=0
meas dc comp_at_test_low find i(Vs_comp) at=-0.9
meas dc comp_at_test_high find i(Vs_comp) at=0
meas dc refr_at_test_low find i(Vs_refr) at=-0.9
meas dc refr_at_test_high find i(Vs_refr) at=0
let shift_leak = abs(leak_at_test_low / leak_at_test_high - 1)
let shift_comp = abs(comp_at_test_low / comp_at_test_high - 1)
let shift_refr = abs(refr_at_test_low / refr_at_test_high - 1)
let itest_low_shift_pct = 100 * vecmax(shift_leak)
if shift_comp > shift_leak
  let itest_low_shift_pct = 100 * vecmax(shift_comp)
end
if shift_refr * 100 > itest_low_shift_pct
  let itest_low_shift_pct = 100 * vecmax(shift_refr)
end
print itest_low_shift_pct
.endc
.end
