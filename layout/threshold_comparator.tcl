# threshold_comparator: NMOS pair and bias in a p-tap ring, PMOS load and inverters in an n-well ring

drc off
snap internal
load threshold_comparator -silent
source [file join [file dirname [info script]] draw.tcl]

# Helpers
# place puts a kit device with the lower left corner of its cell at (x, y)
proc place {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to ${x}um ${y}um
    select clear
}

# Input pair, ABBA with dummies
# Diffusions from the left are first_stage, tail, mirror, tail and first_stage, so
# the outer fingers are XM3 and XM4 (inp) and the inner ones XM5 and XM6 (inn).
# The dummies get diffusions of their own with every terminal on vss, which LVS drops.
place xpair sky130_fd_pr__nfet_01v8 2.5 1.2 w 2 l 0.5 nf 4 guard 0
place xdummy_left sky130_fd_pr__nfet_01v8 1.12 1.51 w 2 l 0.5 nf 1 guard 0 botc 0
place xdummy_right sky130_fd_pr__nfet_01v8 6.25 1.51 w 2 l 0.5 nf 1 guard 0 botc 0

# Tail and bias
# XM2 lies on its side to keep the NMOS row one device high.
place xm2 sky130_fd_pr__nfet_01v8 0 0 w 8 l 2 nf 1 guard 0
select cell xm2
rotate 90
move to 7.6um 1.97um
select clear
place xm1 sky130_fd_pr__nfet_01v8 16.7 1.51 w 2 l 2 nf 1 guard 0 botc 0
place xm12 sky130_fd_pr__nfet_01v8 19.88 1.51 w 1 l 2 nf 1 guard 0 botc 0

# Inverter NMOS
place xm14 sky130_fd_pr__nfet_01v8 22.96 1.51 w 0.5 l 0.15 nf 1 guard 0 botc 0
place xm16 sky130_fd_pr__nfet_01v8 25.0 1.51 w 1 l 0.15 nf 1 guard 0 botc 0

# PMOS load, ABBA with its drains in the pair's order (first_stage, mirror, first_stage)
place xload sky130_fd_pr__pfet_01v8_lvt 1.32 6.5 w 2 l 1 nf 4 guard 0 topc 0
place xm11 sky130_fd_pr__pfet_01v8_lvt 7.63 6.5 w 1 l 1 nf 1 guard 0 topc 0

# Inverter PMOS
place xm13 sky130_fd_pr__pfet_01v8 22.78 6.5 w 1 l 0.15 nf 1 guard 0 topc 0
place xm15 sky130_fd_pr__pfet_01v8 24.82 6.5 w 2 l 0.15 nf 1 guard 0 topc 0

# Rings and well
ring 0.5 0.5 26.4 5.0 psc psd
rect nwell 0.535 5.735 26.665 9.965
ring 0.8 6.0 26.4 9.7 nsc nsd

# vss ties: dummies (gate, drain, source), sources to the ring
rect metal1 1.15 3.5 2.17 4.03
rect metal1 6.28 3.5 7.30 4.03
foreach x {1.18 1.97 6.31 7.10 19.05 19.94 23.02 25.06} {
    rect locali $x 0.5 [expr {$x + 0.17}] 1.7
}
rect locali 11.5 4.3 12.5 5.0

# vdd ties: load, XM11, XM13, XM15 sources to the ring
foreach {x y} {2.85 8.9 5.43 8.9 7.87 7.9 23.02 7.9 25.06 8.9} {
    rect locali $x $y [expr {$x + 0.17}] 9.7
}

# inp: outer gates joined under the pair, straight down to the pin
# inp is vmem. It stays on metal1, on the side of the pair away from the n-well, and
# as short as it can be, because every fF from vmem to vdd costs ripple rejection.
rect metal1 2.81 0.85 5.64 1.10
rect metal1 2.81 0.85 3.27 1.48
rect metal1 5.18 0.85 5.64 1.48
pin inp metal1 4.08 0.1 4.37 0.85

# inn: inner gates joined above the pair, out to the left edge
rect metal1 3.60 3.80 4.85 4.03
rect metal1 3.60 4.03 3.89 4.50
rect metal1 0.3 4.24 3.89 4.50
pin inn metal1 0.0 4.24 0.3 4.50

# tail
via 3.435 2.115 h
via 5.015 2.115 h
via 8.5 2.115 h
rect metal2 3.275 1.985 8.66 2.245

# mirror: pair's middle drain to the load's, load gates joined below
via 4.225 3.2
via 4.225 7.5
rect metal2 4.095 3.2 4.355 7.5
rect metal1 1.81 6.565 6.64 6.795
rect metal1 4.11 6.795 4.34 7.0

# first_stage: outer drains up to the load's outer drains and XM11's gate
via 2.645 3.2
via 5.805 3.2
via 1.645 8.58
via 6.805 8.58
rect metal2 1.515 8.45 6.935 8.71
rect metal2 2.515 3.2 2.775 5.63
rect metal2 1.515 5.37 2.775 5.63
rect metal2 1.515 5.37 1.775 8.58
rect metal2 5.675 3.2 5.935 5.63
rect metal2 5.675 5.37 6.935 5.63
rect metal2 6.675 5.37 6.935 8.58
via 7.35 6.68 h
rect metal2 6.675 6.55 7.35 6.81
rect metal1 7.35 6.565 8.12 6.795

# ibias: XM2's gate to the XM1 diode and XM12's gate
rect metal1 16.43 2.6 16.73 3.2
rect metal1 16.73 3.5 17.3 4.03
rect metal1 18.9 3.80 20.5 4.03
rect metal1 20.19 2.80 20.5 4.03
pin ibias metal1 16.73 0.1 16.96 1.64

# second_stage: XM11 and XM12 drains to the first inverter's gates
via 9.245 7.5
rect metal2 9.245 7.37 22.6 7.63
rect metal2 22.34 5.5 22.6 7.63
via 22.47 5.5
rect metal1 22.34 5.37 23.47 5.63
rect metal1 22.43 2.30 23.47 2.53
rect metal1 23.18 2.30 23.47 6.795

# buffer: first inverter's drains to the second inverter's gates
via 23.545 7.5
via 23.545 1.89
rect metal2 23.415 1.89 23.675 7.5
rect metal2 23.415 5.67 24.2 5.93
via 24.07 5.8 h
rect metal1 24.07 5.67 25.51 5.93
rect metal1 25.22 2.80 25.51 6.795

# out
via 25.585 8.0
via 25.585 2.14
rect metal2 25.455 2.14 25.715 8.0
rect metal1 25.70 1.90 27.0 2.20
pin out metal1 27.0 1.90 27.3 2.20

# Supply pins on the rings
pin vdd metal1 11.94 9.555 14.06 9.845
rect mcon 12.0 9.615 14.0 9.785
pin vss metal1 11.94 0.355 14.06 0.645
rect mcon 12.0 0.415 14.0 0.585

gds write threshold_comparator.gds
quit -noprompt
