# membrane: 2 x 2 MIM array over every device, input mirror ABBA with dummies in its diffusion, steered test source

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

proc flip {name} {
    select cell $name
    sideways
    select clear
}

# extend a device's metal1 strip (centre x, 0.23 wide) from y0 to y1
proc strip {x y0 y1} {
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

# vertical metal2 wire, 0.26 wide
proc wire2 {x y0 y1} {
    rect metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# Floor plan
# The block is the MIM array, 36 x 33.08 um, plus a 1.72 um strip along the top
# for the vss rail and vmem's way down from metal4. Every device sits under the
# array's vss bottom plate. The mirror is the upper row with its drains facing
# up and its gates and sources facing down, so vmem leaves the mirror and the
# test switch upwards into a region where only vss lies. The test source, the
# inverter and the two NMOS fill the lower row. vdd runs along the bottom edge,
# vss along the top.
set width 36.0
set height 34.8
set mirror_x 18.0
set mirror_y 26.0
set switch_x 33.0
set switch_y 28.0
set test_x 22.5
set test_y 12.0
set vmem_y 34.53

# MIM array
# The left column is flipped so that every bottom-plate strip on metal4 faces
# outwards and the four top plates meet at the central gap, where one metal4
# strap joins them and leaves the array at the top.
foreach {x y flip} {8.75 8.02 1  8.75 25.06 1  27.25 8.02 0  27.25 25.06 0} {
    set name xcap_[expr {$x < 18 ? "left" : "right"}]_[expr {$y < 16 ? "bottom" : "top"}]
    place $name sky130_fd_pr__cap_mim_m3_1 $x $y 8.75 8.02 w 15.64 l 15.64
    if {$flip} {flip $name}
}

# bottom plates joined into one metal3 plate
rect metal3 0.0 0.0 $width 33.08

# top plates down to metal2 above the array
# The metal3 island keeps 1.22 um from the bottom plate and 1.42 um from capm.
rect metal4 17.0 0.4 19.0 34.76
rect metal3 17.75 34.3 18.85 34.76
via3 18.0 $vmem_y
via2 18.6 $vmem_y

# Input mirror
# One diffusion of six 6/4 fingers: dummy, diode, copy, copy, diode, dummy. The
# strips run vdd, iin, vdd, vmem, vdd, iin, vdd, so each diode drain is shared
# with a dummy and the copies share the middle strip, the only one on vmem.
place xmirror sky130_fd_pr__pfet_01v8_lvt $mirror_x $mirror_y 13.195 3.5 w 6 l 4 nf 6 guard 0 topc 0
set pad_y0 [expr {$mirror_y - 3.435}]
set pad_y1 [expr {$mirror_y - 3.205}]
set strip_bottom [expr {$mirror_y - 3.0}]
set strip_top [expr {$mirror_y + 3.0}]
foreach offset {-12.87 -8.58 -4.29 0 4.29 8.58 12.87} name {vdd_left iin_left vdd_inner_left vmem vdd_inner_right iin_right vdd_right} {
    set mirror_strip($name) [expr {$mirror_x + $offset}]
}

# mirror vdd: outer strips down past the dummies' gates, which they take to vdd,
# inner sources down on metal2 over the gate row, all onto one bar
# The bar lies on an n-tap, which keeps the mirror's middle within 15 um of a tap.
set vdd_bar 20.8
tap 1.2 $vdd_bar 30.4 $vdd_bar 0 nsc nsd
rect mcon 1.5 [expr {$vdd_bar - 0.085}] 30.1 [expr {$vdd_bar + 0.085}]
rect metal1 0.355 [expr {$vdd_bar - 0.15}] [expr {$mirror_strip(vdd_right) + 0.115}] [expr {$vdd_bar + 0.15}]
foreach name {vdd_left vdd_right} {
    strip $mirror_strip($name) [expr {$vdd_bar - 0.15}] $strip_bottom
}
rect metal1 [expr {$mirror_strip(vdd_left) - 0.115}] $pad_y0 [expr {$mirror_strip(vdd_left) + 0.27}] $pad_y1
rect metal1 [expr {$mirror_strip(vdd_right) - 0.27}] $pad_y0 [expr {$mirror_strip(vdd_right) + 0.115}] $pad_y1
foreach name {vdd_inner_left vdd_inner_right} {
    set x $mirror_strip($name)
    via $x 23.4
    wire2 $x $vdd_bar 23.4
    via $x $vdd_bar
}

# iin: the four active gates onto one bar below the gate row, the diode drains
# down to it on metal2, and down to the bottom edge
set iin_bar 21.75
rect metal1 [expr {$mirror_strip(iin_left) - 0.13}] [expr {$iin_bar - 0.15}] [expr {$mirror_strip(iin_right) + 0.13}] [expr {$iin_bar + 0.15}]
foreach offset {-6.435 -2.145 2.145 6.435} {
    set x [expr {$mirror_x + $offset}]
    rect metal1 [expr {$x - 0.25}] [expr {$iin_bar - 0.15}] [expr {$x + 0.25}] $pad_y1
}
foreach name {iin_left iin_right} {
    set x $mirror_strip($name)
    via $x 23.4
    wire2 $x $iin_bar 23.4
    via $x $iin_bar
}
wire2 $mirror_strip(iin_left) 0.0 $iin_bar

# vmem: the copies' shared drain up to the strap's island and on to the right edge
strip $mirror_x $strip_top 29.91
via $mirror_x 29.75
rect metal2 [expr {$mirror_x - 0.15}] 29.75 [expr {$mirror_x + 0.15}] $vmem_y
rect metal2 [expr {$mirror_x - 0.15}] [expr {$vmem_y - 0.2}] $width [expr {$vmem_y + 0.2}]

# Test switches
# Flipped so that the vmem drain is the outer strip on the right and leaves
# upwards, while the gates (test_en_n below, test_en above) and the other two
# strips are taken down and to the left.
place xswitch sky130_fd_pr__pfet_01v8 $switch_x $switch_y 0.805 0.71 w 0.42 l 0.15 nf 2 guard 0
flip xswitch
set switch_vmem [expr {$switch_x + 0.48}]
set switch_dump [expr {$switch_x - 0.48}]
strip $switch_vmem [expr {$switch_y + 0.21}] [expr {$switch_y + 1.06}]
via $switch_vmem [expr {$switch_y + 0.9}]
wire2 $switch_vmem [expr {$switch_y + 0.9}] $vmem_y

# test_en from the upper gate, test_en_n from the lower
set test_en_x 31.3
set test_en_n_x 35.0
rect metal1 [expr {$test_en_x - 0.13}] [expr {$switch_y + 0.415}] [expr {$switch_x - 0.095}] [expr {$switch_y + 0.645}]
via $test_en_x [expr {$switch_y + 0.53}]
wire2 $test_en_x 0.0 [expr {$switch_y + 0.53}]
rect metal1 [expr {$switch_x + 0.16}] [expr {$switch_y - 1.15}] [expr {$switch_x + 0.385}] [expr {$switch_y - 0.415}]
rect metal1 [expr {$switch_x + 0.16}] [expr {$switch_y - 1.15}] [expr {$test_en_n_x + 0.13}] [expr {$switch_y - 0.85}]
via $test_en_n_x [expr {$switch_y - 1.0}]
wire2 $test_en_n_x 5.65 [expr {$switch_y - 1.0}]

# test_dump and test_out strips down on metal2
# test_en_n comes down 2 um away from test_out, because its 1.8 V edge would
# otherwise couple into test_out and so into vmem at turn-on.
via $switch_dump $switch_y
wire2 $switch_dump 2.98 $switch_y
via $switch_x $switch_y
wire2 $switch_x 18.0 $switch_y

# Test source
# M7 diode on the left strip, shared vdd source, M8 copy drain on the right
place xtest sky130_fd_pr__pfet_01v8_lvt $test_x $test_y 2.615 4.31 w 8 l 2 nf 2 guard 0 botc 0
set test_diode [expr {$test_x - 2.29}]
set test_copy [expr {$test_x + 2.29}]
strip $test_diode [expr {$test_y + 4.0}] [expr {$test_y + 4.435}]
rect metal1 [expr {$test_diode - 0.115}] [expr {$test_y + 4.205}] [expr {$test_copy - 0.165}] [expr {$test_y + 4.435}]
strip $test_x 0.3 [expr {$test_y - 4.0}]

# itest: diode drain down to the bottom edge
via $test_diode [expr {$test_y - 3.0}]
wire2 $test_diode 0.0 [expr {$test_y - 3.0}]

# test_out: copy drain up, across on metal1 under the switch wires, and up to the switches
via $test_copy [expr {$test_y + 3.6}]
wire2 $test_copy [expr {$test_y + 3.6}] 18.0
via $test_copy 18.0 h
rect metal1 $test_copy 17.85 $switch_x 18.15
via $switch_x 18.0

# Inverter
# M5 flipped so that its source is on the left, down to the rail, and its drain
# on the right, across to M6 under the NMOS ring
place xm5 sky130_fd_pr__pfet_01v8 26.5 3.0 0.545 0.73 w 0.84 l 0.15 nf 1 guard 0 botc 0
flip xm5
strip 26.28 0.3 2.58
strip 26.72 1.785 2.58
rect metal1 26.605 1.785 34.21 2.015
via 34.08 1.9
rect metal1 26.355 3.625 26.645 4.63

# NMOS: dump diode and inverter
place xm11 sky130_fd_pr__nfet_01v8 31.6 2.5 1.79 0.34 w 0.42 l 3 nf 1 guard 0 botc 0
rect metal1 29.84 2.29 30.12 3.1
rect locali 33.16 1.3 33.33 2.5
via $switch_dump 2.98
place xm6 sky130_fd_pr__nfet_01v8 34.3 5.0 0.365 0.65 w 0.42 l 0.15 nf 1 guard 0 topc 0
rect locali 34.435 5.0 34.605 6.3
via 34.08 5.0
wire2 34.08 1.9 5.0
strip 34.08 5.21 5.8
rect metal1 33.965 5.5 [expr {$test_en_n_x + 0.13}] 5.8
via $test_en_n_x 5.65

# test_en: both inverter gates on one bar
rect metal1 26.355 4.4 34.445 4.63
via $test_en_x 4.515

# Wells and taps
# The n-well is notched at the lower right for the NMOS ring. Its taps leave
# out the top side, where vmem leaves the mirror.
rect nwell 0.235 0.235 27.9 29.31
rect nwell 0.235 7.0 34.4 29.31
tap 0.5 0.5 27.6 0.5 0 nsc nsd
tap 0.5 0.5 0.5 29.0 1 nsc nsd
tap 27.6 0.5 27.6 7.3 1 nsc nsd
tap 27.6 7.3 34.1 7.3 0 nsc nsd
tap 34.1 20.0 34.1 26.5 1 nsc nsd
ring 28.6 1.3 35.6 6.3 psc psd
tap 0.5 34.55 35.5 34.55 0 psc psd

# vdd rail along the bottom edge and up the left tap
rect metal1 0.0 0.0 $width 0.645
rect mcon 0.8 0.415 27.3 0.585
rect metal1 0.355 0.0 0.645 29.085
rect mcon 0.415 0.8 0.585 28.7

# vss rail along the top edge, over the substrate tap
rect metal1 0.0 34.3 $width $height
rect mcon 0.8 34.465 35.2 34.635

# Bottom plates to the rail at the left, outside capm, and to the NMOS ring at the right
via 0.9 34.55
wire2 0.9 32.5 34.55
via2 0.9 32.5
rect metal1 34.95 3.3 35.75 4.4
rect mcon 35.515 3.4 35.685 4.3
via 35.15 3.6
wire2 35.15 3.6 4.3
via2 35.15 4.3

# Pins
port_label vdd metal1 2.0 0.0 4.0 0.645
port_label vss metal1 2.0 34.3 4.0 $height
pin iin metal2 [expr {$mirror_strip(iin_left) - 0.13}] 0.0 [expr {$mirror_strip(iin_left) + 0.13}] 0.5
pin itest metal2 [expr {$test_diode - 0.13}] 0.0 [expr {$test_diode + 0.13}] 0.5
pin test_en metal2 [expr {$test_en_x - 0.13}] 0.0 [expr {$test_en_x + 0.13}] 0.5
pin vmem metal2 [expr {$width - 0.5}] [expr {$vmem_y - 0.2}] $width [expr {$vmem_y + 0.2}]

select top cell
gds write membrane.gds
quit -noprompt
