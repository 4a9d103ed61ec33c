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

C {sky130_fd_pr/res_xhigh_po_0p69.sym} 20 20 0 0 {name=R1 L=45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l17 sig_type=std_logic lab=source_p}
C {devices/lab_pin.sym} 20 50 0 0 {name=l18 sig_type=std_logic lab=middle_p}
C {devices/lab_pin.sym} 0 20 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 20 140 0 0 {name=R2 L=45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 110 0 0 {name=l20 sig_type=std_logic lab=middle_p}
C {devices/lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 0 140 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 320 20 0 0 {name=R3 L=45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l23 sig_type=std_logic lab=source_n}
C {devices/lab_pin.sym} 320 50 0 0 {name=l24 sig_type=std_logic lab=middle_n}
C {devices/lab_pin.sym} 300 20 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 320 140 0 0 {name=R4 L=45 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 110 0 0 {name=l26 sig_type=std_logic lab=middle_n}
C {devices/lab_pin.sym} 320 170 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 300 140 0 0 {name=l28 sig_type=std_logic lab=vss}
T {R1 to R4: 0.69 x 45 xhigh_po (fixed-width PCell), two in series per side for about 310 kOhm (1/Gm = 1/gm + n R); 0.69 wide for four times the area of 0.35 at the same R, so the resistors add under 1 mV sigma; split for interdigitation} 380 40 0 0 0.2 0.2 {}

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

