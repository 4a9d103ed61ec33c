v {xschem version=3.4.7 file_version=1.2
* Written by make symbols (xschem make_sym.awk) from the schematic
}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -99 -6 0 0 0.3 0.3 {}
T {@name} 135 -72 0 0 0.2 0.2 {}
P 4 5 130 -60 -130 -60 -130 60 130 60 130 -60 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vdd dir=inout}
L 7 130 -50 150 -50 {}
T {vdd} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vss dir=inout}
L 7 130 -30 150 -30 {}
T {vss} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ibias dir=inout}
L 7 130 -10 150 -10 {}
T {ibias} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=fire dir=in}
L 4 -150 -50 -130 -50 {}
T {fire} -125 -54 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vmem dir=inout}
L 7 130 10 150 10 {}
T {vmem} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=v_reset dir=inout}
L 7 130 30 150 30 {}
T {v_reset} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=spike dir=out}
L 4 130 50 150 50 {}
T {spike} 125 46 0 1 0.2 0.2 {}
