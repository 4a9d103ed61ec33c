v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror: R-biased low-voltage cascodes, 0.5 uA unit} -700 -620 0 0 0.4 0.4 {}
T {Sources ileak 0.5 uA and icomp 1 uA, sinks irefr 0.5 uA and itest 2 uA} -700 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} -660 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -660 -460 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -640 -420 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -660 -380 0 0 {name=p4 lab=ileak}
C {devices/opin.sym} -660 -340 0 0 {name=p5 lab=icomp}
C {devices/opin.sym} -660 -300 0 0 {name=p6 lab=irefr}
C {devices/opin.sym} -660 -260 0 0 {name=p7 lab=itest}

C {sky130_fd_pr/res_xhigh_po.sym} -200 100 0 0 {name=R1 W=0.35 L=41 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 70 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -200 130 0 0 {name=l2 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -220 100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {R1: 0.35 x 41 xhigh_po, 0.15 V at 0.5 uA lifts the cascode gates so the mirror keeps about 0.2 V of V_DS} -420 180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l4 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 sig_type=std_logic lab=n_in}
C {devices/lab_pin.sym} 20 100 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 sig_type=std_logic lab=n_in}
C {devices/lab_pin.sym} -20 250 0 0 {name=l9 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 20 280 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 0 {name=l11 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l12 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 180 100 0 0 {name=l13 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 220 130 0 0 {name=l14 sig_type=std_logic lab=n_diode}
C {devices/lab_pin.sym} 220 100 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M3 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 0 {name=l16 sig_type=std_logic lab=n_diode}
C {devices/lab_pin.sym} 180 250 0 0 {name=l17 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 220 280 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 250 0 0 {name=l19 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l20 sig_type=std_logic lab=irefr}
C {devices/lab_pin.sym} 380 100 0 0 {name=l21 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 130 0 0 {name=l22 sig_type=std_logic lab=n_refr}
C {devices/lab_pin.sym} 420 100 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=M5 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l24 sig_type=std_logic lab=n_refr}
C {devices/lab_pin.sym} 380 250 0 0 {name=l25 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 420 280 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l27 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M11 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l28 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 580 100 0 0 {name=l29 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 620 130 0 0 {name=l30 sig_type=std_logic lab=n_test1}
C {devices/lab_pin.sym} 620 100 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M7 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 220 0 0 {name=l32 sig_type=std_logic lab=n_test1}
C {devices/lab_pin.sym} 580 250 0 0 {name=l33 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 620 280 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 250 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M12 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l36 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 780 100 0 0 {name=l37 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 820 130 0 0 {name=l38 sig_type=std_logic lab=n_test2}
C {devices/lab_pin.sym} 820 100 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M8 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l40 sig_type=std_logic lab=n_test2}
C {devices/lab_pin.sym} 780 250 0 0 {name=l41 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 820 280 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 250 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M13 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l44 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 980 100 0 0 {name=l45 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l46 sig_type=std_logic lab=n_test3}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=M9 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l48 sig_type=std_logic lab=n_test3}
C {devices/lab_pin.sym} 980 250 0 0 {name=l49 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M14 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l52 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l53 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l54 sig_type=std_logic lab=n_test4}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M10 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l56 sig_type=std_logic lab=n_test4}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l57 sig_type=std_logic lab=ngate}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l59 sig_type=std_logic lab=vss}
T {NMOS unit: 2/4 mirror for matching and 0.63 V gate, 4/1 cascode with 75 mV less V_GS. M1 M2 input, M3 M4 PMOS branch, M5 M6 irefr, M7 to M14 itest (4 units)} -100 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_xhigh_po.sym} -200 -250 0 0 {name=R2 W=0.35 L=41 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 -280 0 0 {name=l60 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} -200 -220 0 0 {name=l61 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} -220 -250 0 0 {name=l62 sig_type=std_logic lab=vss}
T {R2: as R1, sets the PMOS cascode gates 0.15 V below the mirror gates} -420 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M15 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l64 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l65 sig_type=std_logic lab=p_diode}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -250 0 0 {name=M16 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l67 sig_type=std_logic lab=p_diode}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l68 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l69 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l70 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -400 0 0 {name=M17 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l72 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l73 sig_type=std_logic lab=p_leak}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -250 0 0 {name=M18 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l75 sig_type=std_logic lab=p_leak}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l76 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l77 sig_type=std_logic lab=ileak}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l78 sig_type=std_logic lab=vdd}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M19 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l80 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l81 sig_type=std_logic lab=p_comp1}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M21 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l83 sig_type=std_logic lab=p_comp1}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l84 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l85 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=M20 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l88 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l89 sig_type=std_logic lab=p_comp2}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -250 0 0 {name=M22 L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l91 sig_type=std_logic lab=p_comp2}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l92 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l93 sig_type=std_logic lab=icomp}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {PMOS unit: lvt 4/4 mirror (V_SG 0.71 V at ss and 0 C, so the 1.52 V trough leaves the NMOS cascode 0.6 V), lvt 8/1 cascode. M15 M16 diode, M17 M18 ileak, M19 to M22 icomp (2 units)} -100 -520 0 0 0.2 0.2 {}
