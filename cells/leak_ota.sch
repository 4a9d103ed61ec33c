v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Leak OTA: degenerated lvt pair, Gm 2 uS at 0.5 uA tail} -600 -520 0 0 0.4 0.4 {}
T {Used as a follower: inp = e_leak, inn = out = vmem} -600 -480 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -540 -300 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -540 -260 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -540 -220 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -560 -180 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -540 -140 0 0 {name=p7 lab=trim[4:0]}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=2 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l7 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {M3, M4: 80/2, weak inversion at 0.25 uA so V_SG stays near 0.98 V at ss and 0 C; 160 um2 each, so the mirror adds 1.4 mV sigma of offset; drawn as 8 fingers of 10 um each, drains shared in pairs} 380 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=M1 L=4 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l9 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l10 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l11 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -120 0 0 {name=M2 L=4 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l14 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l15 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l16 sig_type=std_logic lab=vss}
T {M1, M2: 12/4 lvt, 48 um2 for about 1.3 mV sigma of pair offset; gm near 7 uS at 0.25 uA, n 1.17; drawn as 4 fingers of 3 um each, common-centroid in two rows} 380 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_xhigh_po_0p69.sym} 20 20 0 0 {name=R1 L=21.70 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l17 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 20 50 0 0 {name=l18 sig_type=std_logic lab=middle_p}
C {devices/lab_pin.sym} 0 20 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 20 140 0 0 {name=R2 L=21.70 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 110 0 0 {name=l20 sig_type=std_logic lab=middle_p}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=step4_p}
C {devices/lab_pin.sym} 0 140 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 320 20 0 0 {name=R3 L=21.70 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l23 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 320 50 0 0 {name=l24 sig_type=std_logic lab=middle_n}
C {devices/lab_pin.sym} 300 20 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 320 140 0 0 {name=R4 L=21.70 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 110 0 0 {name=l26 sig_type=std_logic lab=middle_n}
C {devices/lab_pin.sym} 320 170 0 0 {name=l27 sig_type=std_logic lab=step4_n}
C {devices/lab_pin.sym} 300 140 0 0 {name=l28 sig_type=std_logic lab=vss}
T {R1 to R4: 0.69 x 21.70 xhigh_po, the fixed part of each side's degeneration, two in series for interdigitation; 0.69 wide for four times the area of 0.35 at the same R, so the resistors add under 1 mV sigma} 380 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 300 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {M6 diode, M5 tail: 2/4, 1:1 at 0.5 uA; diode near 0.7 V for the bias mirror's PMOS output, long L for tail resistance} 380 280 0 0 0.2 0.2 {}

T {Leak trim ladder: a bit high shorts its segment, so a higher code gives less R and more Gm} 1040 360 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 500 0 0 {name=R5 L=28.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 470 0 0 {name=l37 sig_type=std_logic lab=step4_p}
C {devices/lab_pin.sym} 1120 530 0 0 {name=l38 sig_type=std_logic lab=middle4_p}
C {devices/lab_pin.sym} 1100 500 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 620 0 0 {name=R6 L=28.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 590 0 0 {name=l40 sig_type=std_logic lab=middle4_p}
C {devices/lab_pin.sym} 1120 650 0 0 {name=l41 sig_type=std_logic lab=step3_p}
C {devices/lab_pin.sym} 1100 620 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 740 0 0 {name=R7 L=29.26 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 710 0 0 {name=l43 sig_type=std_logic lab=step3_p}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l44 sig_type=std_logic lab=step2_p}
C {devices/lab_pin.sym} 1100 740 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 860 0 0 {name=R8 L=15.02 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l46 sig_type=std_logic lab=step2_p}
C {devices/lab_pin.sym} 1120 890 0 0 {name=l47 sig_type=std_logic lab=step1_p}
C {devices/lab_pin.sym} 1100 860 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 980 0 0 {name=R9 L=7.88 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 950 0 0 {name=l49 sig_type=std_logic lab=step1_p}
C {devices/lab_pin.sym} 1120 1010 0 0 {name=l50 sig_type=std_logic lab=step0_p}
C {devices/lab_pin.sym} 1100 980 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1120 1100 0 0 {name=R10 L=4.27 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1120 1070 0 0 {name=l52 sig_type=std_logic lab=step0_p}
C {devices/lab_pin.sym} 1120 1130 0 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1100 1100 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 560 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l55 sig_type=std_logic lab=step4_p}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l56 sig_type=std_logic lab=trim[4]}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l57 sig_type=std_logic lab=step3_p}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 800 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 0 {name=l59 sig_type=std_logic lab=step3_p}
C {devices/lab_pin.sym} 1260 800 0 0 {name=l60 sig_type=std_logic lab=trim[3]}
C {devices/lab_pin.sym} 1300 830 0 0 {name=l61 sig_type=std_logic lab=step2_p}
C {devices/lab_pin.sym} 1300 800 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 920 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 890 0 0 {name=l63 sig_type=std_logic lab=step2_p}
C {devices/lab_pin.sym} 1260 920 0 0 {name=l64 sig_type=std_logic lab=trim[2]}
C {devices/lab_pin.sym} 1300 950 0 0 {name=l65 sig_type=std_logic lab=step1_p}
C {devices/lab_pin.sym} 1300 920 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1040 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1010 0 0 {name=l67 sig_type=std_logic lab=step1_p}
C {devices/lab_pin.sym} 1260 1040 0 0 {name=l68 sig_type=std_logic lab=trim[1]}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l69 sig_type=std_logic lab=step0_p}
C {devices/lab_pin.sym} 1300 1040 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1160 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l71 sig_type=std_logic lab=step0_p}
C {devices/lab_pin.sym} 1260 1160 0 0 {name=l72 sig_type=std_logic lab=trim[0]}
C {devices/lab_pin.sym} 1300 1190 0 0 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 1160 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 500 0 0 {name=R11 L=28.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l75 sig_type=std_logic lab=step4_n}
C {devices/lab_pin.sym} 1520 530 0 0 {name=l76 sig_type=std_logic lab=middle4_n}
C {devices/lab_pin.sym} 1500 500 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 620 0 0 {name=R12 L=28.85 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 590 0 0 {name=l78 sig_type=std_logic lab=middle4_n}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l79 sig_type=std_logic lab=step3_n}
C {devices/lab_pin.sym} 1500 620 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 740 0 0 {name=R13 L=29.26 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 710 0 0 {name=l81 sig_type=std_logic lab=step3_n}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l82 sig_type=std_logic lab=step2_n}
C {devices/lab_pin.sym} 1500 740 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 860 0 0 {name=R14 L=15.02 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l84 sig_type=std_logic lab=step2_n}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l85 sig_type=std_logic lab=step1_n}
C {devices/lab_pin.sym} 1500 860 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 980 0 0 {name=R15 L=7.88 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l87 sig_type=std_logic lab=step1_n}
C {devices/lab_pin.sym} 1520 1010 0 0 {name=l88 sig_type=std_logic lab=step0_n}
C {devices/lab_pin.sym} 1500 980 0 0 {name=l89 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1520 1100 0 0 {name=R16 L=4.27 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l90 sig_type=std_logic lab=step0_n}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1500 1100 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 560 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l93 sig_type=std_logic lab=step4_n}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l94 sig_type=std_logic lab=trim[4]}
C {devices/lab_pin.sym} 1700 590 0 0 {name=l95 sig_type=std_logic lab=step3_n}
C {devices/lab_pin.sym} 1700 560 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 800 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l97 sig_type=std_logic lab=step3_n}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l98 sig_type=std_logic lab=trim[3]}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l99 sig_type=std_logic lab=step2_n}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 920 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 890 0 0 {name=l101 sig_type=std_logic lab=step2_n}
C {devices/lab_pin.sym} 1660 920 0 0 {name=l102 sig_type=std_logic lab=trim[2]}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l103 sig_type=std_logic lab=step1_n}
C {devices/lab_pin.sym} 1700 920 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1040 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1010 0 0 {name=l105 sig_type=std_logic lab=step1_n}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l106 sig_type=std_logic lab=trim[1]}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l107 sig_type=std_logic lab=step0_n}
C {devices/lab_pin.sym} 1700 1040 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1160 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l109 sig_type=std_logic lab=step0_n}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l110 sig_type=std_logic lab=trim[0]}
C {devices/lab_pin.sym} 1700 1190 0 0 {name=l111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1700 1160 0 0 {name=l112 sig_type=std_logic lab=vss}
T {R5 to R16: binary-weighted segments of 11.21 kOhm a step at tt, 0.0395 of the untrimmed R, so code 19 gives the R of the untrimmed OTA and codes 31 to 0 span R x 0.526 to x 1.75, because a mismatch draw at ss_cold stayed above 1.05 us at x 0.69; each segment is lengthened so that its own switch's 2.7 kOhm in parallel still takes out exactly its weight} 1040 1260 0 0 0.2 0.2 {}
T {M7 to M16: 0.5/0.15 nfet_01v8, about 1 fF of gate on the source nodes each when on; their gates swing with the rail} 1040 1300 0 0 0.2 0.2 {}
