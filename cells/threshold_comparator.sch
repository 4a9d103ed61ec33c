v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold comparator: NMOS-input five-transistor OTA, current-starved inverter, two buffers} -600 -520 0 0 0.4 0.4 {}
T {inp = vmem, inn = v_thr (1.2 V). out is high while vmem > v_thr} -600 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -540 -300 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -540 -260 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -540 -220 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -560 -180 0 0 {name=p6 lab=out}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l3 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -100 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -130 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 470 -70 0 0 {name=l7 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 470 -100 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l10 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l11 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -100 0 0 {name=M10 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -100 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 770 -70 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 770 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {M7 to M10: 2 x 2/1 lvt per side, mirror load at 2.4 uA. pfet_01v8 would need 1.1 V of V_SG at ss and 0 C and leave the pair no drain voltage at 1.62 V} 300 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l17 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 320 130 0 0 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 100 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 70 0 0 {name=l21 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 430 100 0 0 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 470 130 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 470 100 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l25 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 580 100 0 0 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 130 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 100 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 0 {name=l29 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 730 100 0 0 {name=l30 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 770 130 0 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 770 100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {M3 to M6: 2 x 2/0.5 per side. NMOS, so vmem couples to the substrate and not to the n-well (1 fF from inp to VDD at rest)} 300 170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {M1: 2/2 diode for the 1 uA from the bias mirror} -100 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=M2 L=2 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 270 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 430 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 470 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {M2: 8/2 tail in four 2/2 fingers, the M1 diode a fifth in the same diffusion: 4 uA from the 1 uA diode, for about 15 ns at 1 V/us} 400 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -100 0 0 {name=M11 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l42 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l43 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {M11: 1/1 lvt, a quarter of one load side, so it carries the 0.5 uA of M12 when the pair balances} 950 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M12 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l45 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {M12: 1/2, 0.5 uA starving source. M11 is off at rest, so this stage draws nothing until vmem passes v_thr} 950 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l50 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l51 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l53 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l54 sig_type=std_logic lab=second_stage}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l56 sig_type=std_logic lab=vss}
T {M13, M14: 1/0.15 and 0.5/0.15, small first buffer so that M12 can pull its gate down quickly} 1250 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l58 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l62 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l64 sig_type=std_logic lab=vss}
T {M15, M16: 2/0.15 and 1/0.15, drives the one-shot's fire input} 1550 370 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M17 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l101 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2050 100 0 0 {name=M18 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2070 70 0 0 {name=l105 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 2030 100 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2070 130 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2070 100 0 0 {name=l108 sig_type=std_logic lab=vss}
T {M17, M18: the pair's end dummies, off, in the pair's own diffusion, so the inp fingers see the same neighbours as the inn fingers} 1850 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -100 0 0 {name=M19 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l109 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 -100 0 0 {name=M20 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2070 -130 0 0 {name=l113 sig_type=std_logic lab=first_stage}
C {devices/lab_pin.sym} 2030 -100 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2070 -70 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2070 -100 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {M19, M20: the load's end dummies, off, in the load's own diffusion} 1850 -200 0 0 0.2 0.2 {}
