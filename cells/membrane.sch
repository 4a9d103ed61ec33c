v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Membrane: 2 pF MIM to ground, PMOS input mirror, steered 2 uA test source} -600 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -500 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -560 -460 0 0 {name=p3 lab=iin}
C {devices/iopin.sym} -560 -420 0 0 {name=p4 lab=itest}
C {devices/ipin.sym} -540 -380 0 0 {name=p5 lab=test_en}
C {devices/iopin.sym} -560 -340 0 0 {name=p6 lab=vmem}

T {membrane capacitor} -300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -460 0 0 {name=C1 model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -490 0 0 {name=l101 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} -300 -430 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -180 -460 0 0 {name=C2 model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -180 -490 0 0 {name=l103 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -460 0 0 {name=C3 model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -60 -490 0 0 {name=l105 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} -60 -430 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 -460 0 0 {name=C4 model=cap_mim_m3_1 W=15.64 L=15.64 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -490 0 0 {name=l107 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 60 -430 0 0 {name=l108 sig_type=std_logic lab=vss}
T {C1 to C4 15.64 x 15.64: 2.00 pF in four units, because the kit draws no MIM over 30 um a side; top plates on vmem, bottom plates on vss} -300 -400 0 0 0.2 0.2 {}

T {input mirror} 0 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=M1 L=4 W=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -160 0 0 {name=M2 L=4 W=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -190 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l10 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 180 -130 0 0 {name=l11 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 180 -160 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -160 0 0 {name=M3 L=4 W=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -190 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -160 0 0 {name=l14 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l15 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 340 -160 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -160 0 0 {name=M4 L=4 W=6 nf=1 mult=1 ad=0.87 as=0.87 pd=6.29 ps=6.29 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -190 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -160 0 0 {name=l18 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l19 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 500 -160 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -160 0 0 {name=M12 L=4 W=6 nf=1 mult=1 ad=0.87 as=1.74 pd=6.29 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -190 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -130 0 0 {name=l139 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 660 -160 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 0 {name=M13 L=4 W=6 nf=1 mult=1 ad=0.87 as=1.74 pd=6.29 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l143 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {M1 M2 diode, M3 M4 copy, 2 x 6/4 each in lvt: the pin keeps 0.7 V at 4 uA, ss, 0 C and 1.52 V, where pfet_01v8 left 0.25 V; long L instead of a cascode, the copy has 0.22 V at vmem 1.3 V; drawn ABBA with the copies sharing one drain strip, so vmem carries 1.74 um2 of drain} 0 -100 0 0 0.2 0.2 {}
T {M12 M13 are the end dummies, drawn in the mirror's own diffusion so that each diode drain is an inner strip; each shares that strip, so it is a real device from iin to vdd, held off with its gate on vdd} 0 -70 0 0 0.2 0.2 {}

T {test enable} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 120 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 120 0 0 {name=l110 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 20 150 0 0 {name=l111 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} 20 120 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l113 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} -20 240 0 0 {name=l114 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 20 270 0 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l116 sig_type=std_logic lab=vss}
T {M5 M6: minimum inverter for the steering gates} 60 180 0 0 0.2 0.2 {}

T {test source} 300 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad=2.32 as=1.16 pd=16.58 ps=8.29 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 120 0 0 {name=l118 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 320 150 0 0 {name=l119 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 320 120 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=M8 L=2 W=8 nf=1 mult=1 ad=2.32 as=1.16 pd=16.58 ps=8.29 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 120 0 0 {name=l122 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 520 150 0 0 {name=l123 sig_type=std_logic lab=test_out}
C {devices/lab_pin.sym} 520 120 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.13 as=0.0693 pd=1.46 ps=0.75 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 0 {name=l125 sig_type=std_logic lab=test_out}
C {devices/lab_pin.sym} 680 120 0 0 {name=l126 sig_type=std_logic lab=test_en_n}
C {devices/lab_pin.sym} 720 150 0 0 {name=l127 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 720 120 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 120 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.13 as=0.0693 pd=1.46 ps=0.75 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 90 0 0 {name=l129 sig_type=std_logic lab=test_out}
C {devices/lab_pin.sym} 880 120 0 0 {name=l130 sig_type=std_logic lab=test_en}
C {devices/lab_pin.sym} 920 150 0 0 {name=l131 sig_type=std_logic lab=test_dump}
C {devices/lab_pin.sym} 920 120 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=M11 L=3 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 0 {name=l133 sig_type=std_logic lab=test_dump}
C {devices/lab_pin.sym} 880 240 0 0 {name=l134 sig_type=std_logic lab=test_dump}
C {devices/lab_pin.sym} 920 270 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 240 0 0 {name=l136 sig_type=std_logic lab=vss}
T {M7 diode, M8 copy, 8/2 lvt: V_SG about 0.6 V at 2 uA, which leaves the bias mirror sink on itest its headroom at ss, 0 C} 300 330 0 0 0.2 0.2 {}
T {M7 and M8 conduct at all times, 4 uA in all while idle, so the copy gate never moves and test_en only steers its drain} 300 350 0 0 0.2 0.2 {}
T {M9 M10 equal minimum switches sharing the test_out strip: only the 0.13 um2 outer drain of M9 sits on vmem, and a 0.42/0.15 gate injects well under 1 fC} 300 370 0 0 0.2 0.2 {}
T {M11 0.42/3 diode holds test_dump at 0.85 to 1.0 V over the corners, near vmem, so test_out moves little when it is steered} 300 390 0 0 0.2 0.2 {}
