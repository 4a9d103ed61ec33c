* leak_ota block bench: leak time constant from a 50 mV step about E_leak

Vdd vdd 0 {vdd}

* Bias from the real mirror, bench reference of 1 GOhm
Iref 0 iref 0.5u
Rref iref 0 1G
Xbias vdd 0 iref ibias icomp irefr itest bias_mirror
Xcomp_diode icomp icomp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefr_diode irefr irefr vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtest_diode itest itest vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* E_leak through 1 kOhm, 1 ns edges: 0.875 V, up to 0.925 V at 2 us, back at 12 us
Ve e_leak_src 0 pwl(0 0.875 2u 0.875 2.001u 0.925 12u 0.925 12.001u 0.875)
Re e_leak_src e_leak 1k

* leak trim at the untrimmed code from kit buffers on the rail
.include benches/references.spice
Xtrim vdd 0 leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 bench_leak_trim code={leak_trim_code}
Xleak vdd 0 ibias e_leak vmem vmem leak_trim4 leak_trim3 leak_trim2 leak_trim1 leak_trim0 leak_ota

* Membrane: 2 pF MIM and the comparator's input gate
XCmem1 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem2 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem3 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XCmem4 vmem 0 sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
Vcomp_tail comp_tail 0 0.6
Xcomp_input comp_tail vmem comp_tail 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the xhigh_po chain can settle at a false operating point of many volts, so
* the solver starts vmem at rest
.nodeset v(vmem)=0.875

.control
set num_threads=1
save v(vmem) v(e_leak) v(xleak.tail) v(xleak.mirror) v(xleak.source_p) v(ibias)
tran 2n 22u 0 20n

* Operating point check at the end of the low step
* xhigh_po can settle on a false operating point, so the OTA's nodes are
* held to the rails before a figure is printed.
meas tran op_tail find v(xleak.tail) at=1.9u
meas tran op_mirror find v(xleak.mirror) at=1.9u
meas tran op_source find v(xleak.source_p) at=1.9u
meas tran op_bias find v(ibias) at=1.9u
meas tran rest_low find v(vmem) at=1.99u
if op_tail < 0.1 | op_tail > 0.6 | op_mirror < 0.5 | op_mirror > 1.5 | op_source < op_tail | op_bias < 0.4 | op_bias > 0.9 | rest_low < 0.85 | rest_low > 0.9
  echo "leak_ota: operating point out of range"
  quit 1
end

* Rising step
meas tran rest_high find v(vmem) at=11.99u
let rise_target = rest_low + 0.6321 * (rest_high - rest_low)
meas tran rise_cross when v(vmem)=$&rise_target rise=1 from=2u
let tau_rise_us = (rise_cross - 2.0005e-6) * 1e6

* Falling step
meas tran rest_end find v(vmem) at=21.99u
let fall_target = rest_high - 0.6321 * (rest_high - rest_end)
meas tran fall_cross when v(vmem)=$&fall_target fall=1 from=12u
let tau_fall_us = (fall_cross - 12.0005e-6) * 1e6

let offset_mv = (rest_high - 0.925) * 1000
let tail_v = op_tail
let mirror_v = op_mirror
print tau_rise_us tau_fall_us offset_mv tail_v mirror_v
.endc
.end
