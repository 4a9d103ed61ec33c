v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Refractory one-shot: MIM timer with a ground-referenced NMOS trip, reset gate on vmem} -600 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} -560 -540 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -560 -500 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -560 -460 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -540 -420 0 0 {name=p4 lab=fire}
C {devices/iopin.sym} -560 -380 0 0 {name=p5 lab=vmem}
C {devices/iopin.sym} -560 -340 0 0 {name=p6 lab=v_reset}
C {devices/opin.sym} -540 -300 0 0 {name=p7 lab=spike}

T {bias mirror} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -480 0 0 {name=M1 L=2 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -510 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -480 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -510 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -480 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l7 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 180 -480 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -480 0 0 {name=M3 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 -510 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -480 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 340 -450 0 0 {name=l11 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 340 -480 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {M1 diode 4/2 lvt in two 2/2 fingers, the copy M2 one more: V_SG near 0.6 V at 0.5 uA, so the bias sink on ibias keeps its headroom at ss, 0 C. Equal fingers keep the 1:2 ratio off the model bin edge at 4 um} 420 -540 0 0 0.2 0.2 {}
T {M3 0.5/2 lvt: about 60 nA trip load, an eighth of the bias to save supply} 420 -500 0 0 0.2 0.2 {}

T {timer} 0 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -280 0 0 {name=C1 model=cap_mim_m3_1 W=9.63 L=9.63 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -310 0 0 {name=l13 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 0 -250 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 -280 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -310 0 0 {name=l17 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l18 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -280 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 -280 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -310 0 0 {name=l21 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 300 -280 0 0 {name=l22 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 340 -250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -280 0 0 {name=l24 sig_type=std_logic lab=vss}
T {C1 9.63 x 9.63: 0.19 pF, with M5 gate the ramp reaches the 0.63 V trip about 0.45 us after fire falls, the period centred in its 0.3 to 0.8 us window with the unit-finger mirror} 420 -340 0 0 0.2 0.2 {}
T {M4 1/0.15: empties C1 in a few ns against the 0.5 uA charge} 420 -300 0 0 0.2 0.2 {}
T {M5 1/4: trips where it sinks the load current, set by the NMOS threshold and not by VDD} 420 -280 0 0 0.2 0.2 {}

T {trip speed-up} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l26 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l27 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 0 {name=l29 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} -20 40 0 0 {name=l30 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 20 70 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 40 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 -80 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -110 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 -80 0 0 {name=l34 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l35 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {M8 pulls trip high while fire is asserted. The 60 nA load alone would take tens of ns and delay the reset.} 240 -100 0 0 0.2 0.2 {}

T {spike driver} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l38 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 230 0 0 {name=l39 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 20 200 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l41 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} -20 320 0 0 {name=l42 sig_type=std_logic lab=trip}
C {devices/lab_pin.sym} 20 350 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 170 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 140 200 0 0 {name=l46 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 180 230 0 0 {name=l47 sig_type=std_logic lab=spike}
C {devices/lab_pin.sym} 180 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 320 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 290 0 0 {name=l49 sig_type=std_logic lab=spike}
C {devices/lab_pin.sym} 140 320 0 0 {name=l50 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 180 350 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 320 0 0 {name=l52 sig_type=std_logic lab=vss}
T {M9 M10 minimum inverter on trip} 320 200 0 0 0.2 0.2 {}
T {M11 M12 2/1: drive the 16 um hold gate and the sequencer buffer in about 1 ns} 320 220 0 0 0.2 0.2 {}

T {reset gate} 0 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M13 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l55 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} -20 500 0 0 {name=l56 sig_type=std_logic lab=spike}
C {devices/lab_pin.sym} 20 530 0 0 {name=l57 sig_type=std_logic lab=v_reset}
C {devices/lab_pin.sym} 20 500 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 160 500 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 470 0 0 {name=l59 sig_type=std_logic lab=v_reset}
C {devices/lab_pin.sym} 140 500 0 0 {name=l60 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 180 530 0 0 {name=l61 sig_type=std_logic lab=vmem}
C {devices/lab_pin.sym} 180 500 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {M13 16/0.15 lvt in two fingers, vmem on the shared drain: V_GS is only 0.72 V at a 1.52 V rail, and a regular nfet_01v8 there cannot sink 4 uA. Holds within 15 mV at ss, 0 C, 4 uA} 240 480 0 0 0.2 0.2 {}
T {M14 minimum width: its drain sits in the vdd well, so it stays small to keep vmem off the rail} 240 520 0 0 0.2 0.2 {}
