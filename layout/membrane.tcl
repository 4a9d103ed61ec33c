# membrane: 2 x 2 MIM array over the PMOS row, input mirror ABBA with dummies, steered test source

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
load membrane -silent

# place puts a kit device with its diffusion centred at (x, y). Magic draws the
# PCell with a corner at the cursor, and with a row of gate contacts left out the
# diffusion is not centred in the cell, so each call gives the offset from that
# corner to the diffusion's centre, as read from the GDS.
proc place {name device x y offset_x offset_y args} {
    set x0 [expr {$x - $offset_x}]
    set y0 [expr {$y - $offset_y}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::$device $name {*}$args
}

# extend a device's metal1 strip (centre x, 0.23 wide) from y0 to y1
proc strip {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# Floor plan
# The PMOS row sits in one n-well ring along the bottom, with its vdd rail on the
# ring's lower side, so that no vdd metal comes between the row and the MIM array
# above. The two NMOS sit in a p-tap ring of their own at the right. vmem leaves
# the row upwards on metal2 and runs along the top of the rings to the right edge.
set row 6.0
set mirror 15.945
set test_source 33.615
set switch 37.805
set inverter_p 40.145
set vmem_track 12.6
set iin_track 12.3

# MIM array
# The left column is flipped so that every bottom-plate strip on metal4 faces
# outwards and the four top plates meet at the central gap, where one metal4
# strap joins them and drops to metal2 below the array.
foreach {x y flip} {9.75 22.52 1  9.75 39.56 1  28.25 22.52 0  28.25 39.56 0} {
    set name xcap_[expr {$x < 20 ? "left" : "right"}]_[expr {$y < 30 ? "bottom" : "top"}]
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y 8.75 8.02 w 15.64 l 15.64
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

# bottom plates joined into one metal3 plate
rect metal3 1.0 14.5 37.0 47.58

# top plates to metal2
# The metal3 island keeps 1.2 um from the bottom plate and 1.34 um from capm.
rect metal4 18.0 12.7 20.0 47.0
rect metal3 18.6 12.2 19.4 13.25
via3 19.0 12.95
via2 19.0 $vmem_track

# Input mirror
# One diffusion of four 6/4 fingers: diode, copy, copy, diode. The copies share
# the middle strip, which is the only mirror diffusion on vmem. The dummies are
# diffusions of their own with every terminal on vdd.
place xdummy_left sky130_fd_pr__pfet_01v8_lvt 4.07 $row 2.47 3.31 w 6 l 4 nf 1 guard 0 botc 0
place xmirror sky130_fd_pr__pfet_01v8_lvt $mirror $row 8.905 3.31 w 6 l 4 nf 4 guard 0 botc 0
place xdummy_right sky130_fd_pr__pfet_01v8_lvt 27.82 $row 2.47 3.31 w 6 l 4 nf 1 guard 0 botc 0

# Test source, switches and inverter PMOS
place xtest sky130_fd_pr__pfet_01v8_lvt $test_source $row 2.615 4.31 w 8 l 2 nf 2 guard 0 botc 0
place xswitch sky130_fd_pr__pfet_01v8 $switch $row 0.805 0.71 w 0.42 l 0.15 nf 2 guard 0
place xm5 sky130_fd_pr__pfet_01v8 $inverter_p $row 0.545 0.73 w 0.84 l 0.15 nf 1 guard 0 botc 0

# NMOS: inverter and dump diode
place xm6 sky130_fd_pr__nfet_01v8 44.8 8.0 0.365 0.65 w 0.42 l 0.15 nf 1 guard 0 topc 0
place xm11 sky130_fd_pr__nfet_01v8 46.3 3.0 1.79 0.34 w 0.42 l 3 nf 1 guard 0 botc 0

# Rings and wells
rect nwell 0.235 0.235 41.965 11.765
ring 0.5 0.5 41.7 11.5 nsc nsd
ring 43.0 0.5 49.0 11.5 psc psd

# vdd rail on the n-well ring
rect metal1 0.3 0.355 41.9 0.645
rect mcon 0.6 0.415 41.6 0.585

# vss rail on the p-tap ring
rect metal1 42.9 0.355 49.1 0.645
rect mcon 43.3 0.415 48.7 0.585

# vdd: mirror sources, dummies and the test source's shared source
foreach x {11.655 20.235 1.925 6.215 25.675 29.965} {
    strip $x 0.5 3.0
}
strip $test_source 0.5 2.0
rect metal1 1.81 9.0 2.09 9.435
rect metal1 25.56 9.0 25.84 9.435

# iin: diode drains up to the joined gate bar, then metal2 to the left edge
strip 7.365 9.0 9.435
strip 24.525 9.0 9.435
rect metal1 7.25 9.205 24.64 9.435
via 9.5 9.32 h
rect metal2 9.37 9.32 9.63 [expr {$iin_track + 0.2}]
rect metal2 0.0 [expr {$iin_track - 0.2}] 9.63 [expr {$iin_track + 0.2}]

# vmem: the copies' shared drain up to the track
via $mirror 8.0
rect metal2 [expr {$mirror - 0.13}] 8.0 [expr {$mirror + 0.13}] $vmem_track
rect metal2 [expr {$mirror - 0.13}] [expr {$vmem_track - 0.25}] 49.3 [expr {$vmem_track + 0.25}]

# itest: diode drain up to the gate bars, and down to the bottom edge on metal2
strip 31.325 10.0 10.435
rect metal1 31.21 10.205 35.74 10.435
via 31.325 3.0
rect metal2 31.195 0.0 31.455 3.0

# test_out: copy drain to the switches' shared strip
via 35.905 6.0 h
via $switch 6.0
rect metal2 35.905 5.87 $switch 6.13

# Switches
# Left finger (vmem to test_out) has its gate contact below, the right finger
# (test_out to test_dump) above.
set switch_vmem [expr {$switch - 0.48}]
set switch_dump [expr {$switch + 0.48}]
strip $switch_vmem 6.0 7.0
via $switch_vmem 7.0
rect metal2 [expr {$switch_vmem - 0.13}] 7.0 [expr {$switch_vmem + 0.13}] $vmem_track
via $switch_dump 6.0
rect metal2 [expr {$switch_dump - 0.13}] 3.0 [expr {$switch_dump + 0.13}] 6.0

# test_dump: over to the diode, whose drain joins its gate bar
rect metal2 $switch_dump 2.87 44.655 3.13
via 44.655 3.0
rect metal1 44.54 2.79 44.82 3.6

# test_en: switch and inverter gates from above, M6 gate from below, out to the right edge
rect metal1 37.9 6.5 38.19 7.6
rect metal1 40.0 6.7 40.29 7.6
rect metal1 37.9 7.3 49.3 7.6

# test_en_n: switch gate down and across to the inverter drains
rect metal1 37.42 4.35 37.71 5.5
rect metal1 37.42 4.35 40.04 4.65
strip 39.925 4.35 5.7
via 39.925 6.0
rect metal2 39.795 6.0 40.055 8.0
rect metal2 39.795 7.87 44.58 8.13
via 44.58 8.0

# inverter PMOS source down to the rail
strip 40.365 0.5 5.7

# NMOS sources to the ring in li
rect locali 44.935 8.0 45.105 11.5
rect locali 47.86 0.5 48.03 3.0

# Bottom plates to the p-tap ring
rect metal3 37.0 15.0 44.0 16.0
via2 43.6 15.5
via 43.6 15.5 square
rect metal1 43.3 11.3 43.9 15.7
rect mcon 43.35 11.415 43.85 11.585

# Pins
port_label vdd metal1 2.0 0.355 4.0 0.645
port_label vss metal1 46.0 0.355 48.0 0.645
pin iin metal2 0.0 [expr {$iin_track - 0.2}] 0.5 [expr {$iin_track + 0.2}]
pin itest metal2 31.195 0.0 31.455 0.5
pin test_en metal1 48.8 7.3 49.3 7.6
pin vmem metal2 48.8 [expr {$vmem_track - 0.25}] 49.3 [expr {$vmem_track + 0.25}]

select top cell
gds write membrane.gds
quit -noprompt
