* bias: bias mirror alone, every output into its next stage's diode

vdd vdd 0 {vdd}

* bench reference, 1 GOhm output resistance
iref 0 iref 0.5u
rref iref 0 1G

x1 vdd 0 iref ileak icomp irefr itest bias_mirror

* leak OTA tail diode
vm_leak ileak leak_diode 0
xleak_diode leak_diode leak_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator bias diode
vm_comp icomp comp_diode 0
xcomp_diode comp_diode comp_diode 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one-shot PMOS diode, two fingers
vm_refr refr_diode irefr 0
xrefr_diode_a refr_diode refr_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefr_diode_b refr_diode refr_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* membrane test diode
vm_test test_diode itest 0
xtest_diode test_diode test_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op

* operating point
* xhigh_po can settle on a false operating point, so every bias node is held to
* its expected window before a figure is printed.
let rail = v(vdd)
let ngate = v(x1.ngate)
let pgate = v(x1.pgate)
let pcas = v(x1.pcas)
let reference = v(iref)
if ngate < 0.3 or ngate > 0.9 or reference < ngate or reference > rail - 0.2
  echo "bias: NMOS side off its operating point (iref $&reference V, ngate $&ngate V)"
  quit 1
end
if pgate < rail - 1.1 or pgate > rail - 0.3 or pcas < 0.3 or pcas > pgate
  echo "bias: PMOS side off its operating point (pgate $&pgate V, pcas $&pcas V)"
  quit 1
end
if v(leak_diode) < 0.3 or v(comp_diode) < 0.3 or v(refr_diode) > rail - 0.3 or v(test_diode) > rail - 0.3
  echo "bias: a load diode is off"
  quit 1
end

* currents into the next stages
let ileak_ua = i(vm_leak) * 1e6
let icomp_ua = i(vm_comp) * 1e6
let irefr_ua = i(vm_refr) * 1e6
let itest_ua = i(vm_test) * 1e6
echo "ileak_ua = $&ileak_ua"
echo "icomp_ua = $&icomp_ua"
echo "irefr_ua = $&irefr_ua"
echo "itest_ua = $&itest_ua"
.endc
.end
