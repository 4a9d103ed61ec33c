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

# Input pair, ABBA with a dummy finger at each end of the same diffusion
# Diffusions from the left are vss, first_stage, tail, mirror, tail, first_stage and
# vss, so the fingers inside the dummies are XM3 and XM4 (inp) and the inner ones
# XM5 and XM6 (inn). The dummies are off, with their gates and outer diffusions on vss.
place xpair sky130_fd_pr__nfet_01v8 1.71 1.2 w 2 l 0.5 nf 6 guard 0

# Tail and bias
# One diffusion of 2/2 unit fingers: four for the XM2 tail, then the XM1 diode at the
# right end, so the 4:1 ratio rests on equal fingers and not on a model bin edge.
# Gates are contacted only at the top, so that the sources drop to the ring in li.
place xm2 sky130_fd_pr__nfet_01v8 7.02 1.51 w 2 l 2 nf 5 guard 0 botc 0
place xm12 sky130_fd_pr__nfet_01v8 19.88 1.51 w 1 l 2 nf 1 guard 0 botc 0

# Inverter NMOS
place xm14 sky130_fd_pr__nfet_01v8 22.96 1.51 w 0.5 l 0.15 nf 1 guard 0 botc 0
place xm16 sky130_fd_pr__nfet_01v8 25.0 1.51 w 1 l 0.15 nf 1 guard 0 botc 0

# PMOS load, ABBA with its drains in the pair's order (first_stage, mirror, first_stage)
# with a dummy finger at each end of the same diffusion, gate and outer diffusion on vdd
place xload sky130_fd_pr__pfet_01v8_lvt 0.03 6.5 w 2 l 1 nf 6 guard 0 topc 0
place xm11 sky130_fd_pr__pfet_01v8_lvt 8.93 6.5 w 1 l 1 nf 1 guard 0 topc 0

# Inverter PMOS
place xm13 sky130_fd_pr__pfet_01v8 22.78 6.5 w 1 l 0.15 nf 1 guard 0 topc 0
place xm15 sky130_fd_pr__pfet_01v8 24.82 6.5 w 2 l 0.15 nf 1 guard 0 topc 0

# Rings and well
ring 0.5 0.5 26.4 5.0 psc psd
rect nwell -0.965 5.735 26.665 9.965
ring -0.7 6.0 26.4 9.7 nsc nsd

# Pair dummies: outer diffusions and gates down to the ring in li
rect locali 1.77 0.5 1.94 1.7
rect locali 1.77 1.28 2.1 1.45
rect locali 6.51 0.5 6.68 1.7
rect locali 6.35 1.28 6.68 1.45

# Load dummies: gates down to the ring, outer diffusions up to it, in li
rect locali 0.7 6.0 1.0 6.7
rect locali 7.3 6.0 7.6 6.7
rect locali 0.27 8.9 0.44 9.7
rect locali 8.01 8.9 8.18 9.7

# vss ties: tail, diode, XM12 and inverter sources to the ring
foreach x {7.08 11.66 16.24} {
    rect locali $x 0.5 [expr {$x + 0.17}] 1.7
}
foreach x {19.94 23.02 25.06} {
    rect locali $x 0.5 [expr {$x + 0.17}] 1.7
}

# vdd ties: load, XM11, XM13, XM15 sources to the ring
foreach {x y} {2.85 8.9 5.43 8.9 9.17 7.9 23.02 7.9 25.06 8.9} {
    rect locali $x $y [expr {$x + 0.17}] 9.7
}

# inp: outer gates joined under the pair, straight down to the pin
# inp is vmem. It stays on metal1, on the side of the pair away from the n-well, and
# as short as it can be, because every fF from vmem to vdd costs ripple rejection.
rect metal1 2.81 0.85 5.64 1.10
rect metal1 2.81 0.85 3.27 1.48
rect metal1 5.18 0.85 5.64 1.48
rect metal1 4.08 0.1 4.37 0.85
via 4.225 0.35
rect metal2 4.095 0.0 4.355 0.51
pin inp metal2 4.095 0.0 4.355 0.3

# inn: inner gates joined above the pair, out to the left edge
rect metal1 3.60 3.80 4.85 4.03
rect metal1 3.60 4.03 3.89 4.50
rect metal1 -0.665 4.24 3.89 4.50
pin inn metal1 -0.965 4.24 -0.665 4.50

# tail: the pair's middle sources to the tail fingers' drains
via 3.435 2.115 h
via 5.015 2.115 h
via 9.455 2.3
via 14.035 2.3
rect metal2 3.275 1.985 14.22 2.245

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
via 9.6 6.68 h
rect metal2 6.675 6.55 9.6 6.81

# ibias: the tail and diode gates on one bar, the diode's drain and XM12's gate
rect metal1 7.33 3.8 20.5 4.03
rect metal1 18.5 3.6 18.73 4.03
rect metal1 20.19 2.80 20.5 4.03
pin ibias metal1 18.5 0.1 18.73 1.7

# second_stage: XM11 and XM12 drains to the first inverter's gates
via 10.545 7.5
rect metal2 10.545 7.37 22.6 7.63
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
