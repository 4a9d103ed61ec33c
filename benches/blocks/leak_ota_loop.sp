* leak_ota block bench: follower loop gain and phase margin, loop opened at inn

Vdd vdd 0 {vdd}

* Bias from the real mirror, bench reference of 1 GOhm
Iref 0 iref 0.5u
Rref iref 0 1G
Xbias vdd 0 iref ibias icomp irefr itest bias_mirror
Xcomp_diode icomp icomp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefr_diode irefr irefr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtest_diode itest itest vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

Ve e_leak_src 0 0.9
Re e_leak_src e_leak 1k

* Loop break: the inductor closes the loop for the operating point and
* opens it for AC, where the test signal enters inn through the capacitor.
* leak trim at the untrimmed code from kit buffers on the rail
.include benches/references.spice
Xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
Xleak vdd 0 ibias e_leak inn vmem leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 leak_ota
Lbreak vmem inn 1G
Cinject inn ac_in 1
Vac ac_in 0 dc 0 ac 1

* Membrane: 2 pF MIM and the comparator's input gate
XCmem1 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem2 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem3 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem4 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Vcomp_tail comp_tail 0 0.6
Xcomp_input comp_tail vmem comp_tail 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(vmem)=0.9

.control
set num_threads=1
op

* Operating point check
* xhigh_po can settle on a false operating point, so the OTA's nodes are
* held to the rails before a figure is printed.
let rail = v(vdd)
if v(xleak.tail) < 0.1 | v(xleak.tail) > 0.6 | v(xleak.mirror) < 0.5 | v(xleak.mirror) > rail - 0.5 | v(vmem) < 0.88 | v(vmem) > 0.92
  echo "leak_ota: operating point out of range"
  print v(xleak.tail) v(xleak.mirror) v(vmem)
  quit 1
end

ac dec 40 1k 1g
let loop = -v(vmem) / v(inn)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity_hz
let loop_gain_db = dc_gain_db
let unity_khz = unity_hz / 1000
let phase_margin_deg = 180 + phase_at_unity
print loop_gain_db unity_khz phase_margin_deg
.endc
.end
