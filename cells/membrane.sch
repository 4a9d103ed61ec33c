v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Membrane: 2 pF MIM to ground, PMOS input mirror, switched 2 uA test source} -600 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -500 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -560 -460 0 0 {name=p3 lab=iin}
C {devices/iopin.sym} -560 -420 0 0 {name=p4 lab=itest}
C {devices/ipin.sym} -540 -380 0 0 {name=p5 lab=test_en}
C {devices/iopin.sym} -560 -340 0 0 {name=p6 lab=vmem}

T {membrane capacitor} -300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -460 0 0 {name=C1 model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l1 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l2 sig_type=std_logic lab=vss}
T {C1 31.47 x 31.47: 2.00 pF at 2 fF/um2, top plate on vmem, bottom plate to ground} -260 -480 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -320 0 0 {name=Cw_vmem value=5f m=1}
C {devices/lab_pin.sym} -300 -350 0 0 {name=l3 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} -300 -290 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Cw_vmem: wire estimate, vmem run to the leak OTA, comparator and reset gate} -260 -340 0 0 0.2 0.2 {}

T {input mirror} 0 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M1 L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -160 0 0 {name=M2 L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -190 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l10 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l11 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -160 0 0 {name=M3 L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -190 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l14 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l15 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -160 0 0 {name=M4 L=4 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l18 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l19 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {M1 M2 diode, M3 M4 copy, 2 x 6/4 each in lvt: the pin keeps 0.7 V at 4 uA, ss, 0 C and 1.52 V, where pfet_01v8 left 0.25 V; long L instead of a cascode, the copy has 0.22 V at vmem 1.3 V; 12 um of drain on vmem is about 6 fF to the well} 0 -100 0 0 0.2 0.2 {}

T {test source enable} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l22 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 20 150 0 0 {name=l23 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} 20 120 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l25 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} -20 240 0 0 {name=l26 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l28 sig_type=std_logic lab=vss}
T {M5 M6: minimum inverter for the switch gates} 60 180 0 0 0.2 0.2 {}

T {test source} 300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 120 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 120 0 0 {name=l30 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} 320 150 0 0 {name=l31 sig_type=std_logic lab=test_diode_source}
C {devices/lab_pin.sym} 320 120 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 240 0 0 {name=M8 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 0 {name=l33 sig_type=std_logic lab=test_diode_source}
C {devices/lab_pin.sym} 280 240 0 0 {name=l34 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 320 270 0 0 {name=l35 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 320 240 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 120 0 0 {name=l38 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} 620 150 0 0 {name=l39 sig_type=std_logic lab=test_copy_source}
C {devices/lab_pin.sym} 620 120 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 240 0 0 {name=M10 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 210 0 0 {name=l41 sig_type=std_logic lab=test_copy_source}
C {devices/lab_pin.sym} 580 240 0 0 {name=l42 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 620 270 0 0 {name=l43 sig_type=std_logic lab=test_out}
C {devices/lab_pin.sym} 620 240 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 330 0 0 {name=l45 sig_type=std_logic lab=test_out}
C {devices/lab_pin.sym} 580 360 0 0 {name=l46 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} 620 390 0 0 {name=l47 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 620 360 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {M8 diode, M10 copy, 8/2 lvt: V_SG about 0.6 V at 2 uA, which leaves the bias mirror sink on itest its headroom at ss, 0 C} 700 200 0 0 0.2 0.2 {}
T {M7 M9 2/0.15: equal source switches, so the few mV they drop cancel in the mirror} 700 110 0 0 0.2 0.2 {}
T {M11 minimum output switch: only its 0.4 um drain sits on vmem, the copy stays behind it} 700 350 0 0 0.2 0.2 {}
T {Off: M7 opens the diode, the bias sink pulls itest to ground and draws nothing, M9 and M11 block the copy} 700 390 0 0 0.2 0.2 {}
