# leak_ota: PMOS load on top, pair and trim switches in the middle band, one resistor array below

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
load leak_ota -silent

# place puts a kit device with its own origin at (x, y); origin_x/origin_y give the
# lower-left corner of its paint from that origin
proc place {name device x y origin_x origin_y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [expr {$x + $origin_x}]um [expr {$y + $origin_y}]um
    select clear
}

# contact at one end of a load strip, up to metal2
proc drain {x y} {
    rect pdc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via $x $y
}

# metal1 to metal3
proc stack {x y} {
    via $x $y square
    via2 $x $y
}

# metal2 to metal3
proc hop {x y} {
    via2 $x $y
}

# Floor plan
# The substrate ring runs round the array, the pair and the switches; the load's n-well
# with its own ring sits on top of it.
set right_ring 47.75
# the ring's bottom side sits 1 um below the array's origin, for the bias diode and
# tail under the trim's short segments
set base -1.0
set bias_y 0.6
set top_ring 25.17
set well_bottom 25.905
set load_ring_bottom 26.17
set load_ring_top 39.15
set well_top 39.415

# Resistor array
# Every segment is a serpentine of one to three parallel strips, all tops at one height,
# and netgen adds a segment's strips back in series for LVS. The segments alternate
# p, n, n, p, so that each matching pair shares a centroid.
set array_left 1.1
set pitch 1.17
set array_top 14.705
set poly_top [expr {$array_top - 0.2}]
proc column_x {i} {return [expr {$::array_left + $::pitch * $i}]}
proc column {i name l} {
    set ::length($i) $l
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 $name l $l nx 1 guard 0
    select cell $name
    set height [expr {([lindex [box values] 3] - [lindex [box values] 1]) / 200.0}]
    move to [expr {[column_x $i] - 0.345}]um [expr {$::poly_top - $height}]um
    select clear
}
# each head is metal1 0.59 wide and 2.1 long at the end of its strip
proc top_head {i} {return [expr {$::array_top - 1.2825}]}
proc bottom_low {i} {return [expr {$::array_top - $::length($i) - 4.335}]}
proc bottom_head {i} {return [expr {[bottom_low $i] + 1.05}]}

set strips {
    0 xdummy_0 7.235
    1 xr1_a 7.235  2 xr1_b 7.235  3 xr1_c 7.23
    4 xr3_a 7.235  5 xr3_b 7.235  6 xr3_c 7.23
    7 xr4_a 7.235  8 xr4_b 7.235  9 xr4_c 7.23
    10 xr2_a 7.235  11 xr2_b 7.235  12 xr2_c 7.23
    13 xr5_a 9.615  14 xr5_b 9.615  15 xr5_c 9.62
    16 xr11_a 9.615  17 xr11_b 9.615  18 xr11_c 9.62
    19 xr12_a 9.615  20 xr12_b 9.615  21 xr12_c 9.62
    22 xr6_a 9.615  23 xr6_b 9.615  24 xr6_c 9.62
    25 xr7_a 9.755  26 xr7_b 9.755  27 xr7_c 9.75
    28 xr13_a 9.755  29 xr13_b 9.755  30 xr13_c 9.75
    31 xr14_a 7.51  32 xr14_b 7.51
    33 xr8_a 7.51  34 xr8_b 7.51
    35 xr9 7.88  36 xr15 7.88  37 xr16 4.27  38 xr10 4.27
    39 xdummy_39 4.27
}
foreach {i name l} $strips {column $i $name $l}

# metal1 bridge between the heads of two neighbouring strips
proc bridge_top {i} {
    set x0 [expr {[column_x $i] - 0.295}]
    set x1 [expr {[column_x [expr {$i + 1}]] + 0.295}]
    rect metal1 $x0 [expr {$::poly_top - 1.2}] $x1 [expr {$::poly_top - 0.5}]
}
proc bridge_bottom {i} {
    set j [expr {$i + 1}]
    set low [expr {max([bottom_low $i], [bottom_low $j])}]
    set high [expr {min([bottom_low $i], [bottom_low $j]) + 2.1}]
    set x0 [expr {[column_x $i] - 0.295}]
    set x1 [expr {[column_x $j] + 0.295}]
    if {$high - $low >= 0.6} {
        rect metal1 $x0 [expr {$low + 0.1}] $x1 [expr {$high - 0.1}]
        return
    }
    # heads of strips of very different length: a bar in the lower head and a
    # metal1 drop from the higher one
    set bar_high [expr {$high - 0.1}]
    rect metal1 $x0 [expr {$bar_high - 0.6}] $x1 $bar_high
    set k [expr {[bottom_low $i] > [bottom_low $j] ? $i : $j}]
    rect metal1 [expr {[column_x $k] - 0.295}] [expr {$bar_high - 0.6}] [expr {[column_x $k] + 0.295}] [expr {$low + 0.5}]
}

# serpentine joins inside each segment
foreach i {1 4 13 16 25 28} {
    bridge_bottom $i
    bridge_top [expr {$i + 1}]
}
foreach i {7 10 19 22} {
    bridge_top $i
    bridge_bottom [expr {$i + 1}]
}
foreach i {31 33} {bridge_top $i}

# joins between segments of one side that sit side by side
foreach i {6 18 30 34 37} {bridge_bottom $i}
foreach i {12 24 36} {bridge_top $i}

# dummies to the substrate ring at both heads
foreach {i ring_x} [list 0 0 39 $right_ring] {
    set x [column_x $i]
    foreach y [list [top_head $i] [bottom_head $i]] {
        rect locali [expr {min($x, $ring_x)}] [expr {$y - 0.3}] [expr {max($x, $ring_x)}] [expr {$y + 0.3}]
    }
}

# Jumpers under the array: middle_p (c3 to c10), middle4_p (c15 to c22)
foreach {a b} {3 10 15 22} {
    set y [expr {[bottom_low $a] + 0.5}]
    via [column_x $a] $y h
    via [column_x $b] $y h
    hwire metal2 [column_x $a] [column_x $b] $y
}

# step2_p: c27 bottom to c33 bottom, stepping up under the short strips
set step2p_y [expr {[bottom_low 27] + 0.4}]
via [column_x 27] $step2p_y h
hwire metal2 [column_x 27] 40.0 $step2p_y
vwire metal2 40.0 $step2p_y [expr {[bottom_low 33] + 0.5}]
via 40.0 [expr {[bottom_low 33] + 0.5}]

# step1_n: c32 bottom to c36 bottom
set step1n_y [expr {[bottom_low 32] + 1.25}]
via [column_x 32] $step1n_y h
via [column_x 36] $step1n_y h
hwire metal2 [column_x 32] [column_x 36] $step1n_y

# Tracks over the top heads: each carries a step node to its lane at the switches.
# A track that ends further right runs lower, so no lane crosses another track.
set lane {step4_p 33.0 step4_n 33.6 step3_p 35.5 step3_n 36.3 step2_p 38.4 step2_n 39.2
          step1_p 41.3 step1_n 42.1 step0_n 44.2 step0_p 45.0 tail 47.15}
proc lane {net} {return [dict get $::lane $net]}
foreach {net y columns} {
    step3_n 12.75 {21 28}
    step3_p 13.25 {24}
    step4_n 13.75 {9 16}
    step4_p 14.25 {13}
} {
    foreach i $columns {via [column_x $i] $y h}
    hwire metal2 [column_x [lindex $columns 0]] [lane $net] $y
}

# step0_p: c35 top to c38 top under its lane
via [column_x 35] 13.25 h
via [column_x 38] 13.25 h
hwire metal2 [column_x 35] [column_x 38] 13.25

# Switches
# Two rows of five, p side below, n side above, one column a bit; each row is the
# ladder itself, so neighbouring switches share their node on metal1. Every node has
# a lane of its own on metal2 down to the array.
set row_p 16.0
set row_n 18.3
set bit_x {4 34.5 3 37.4 2 40.3 1 43.2 0 46.1}
set chain_p {step4_p step3_p step2_p step1_p step0_p tail}
set chain_n {step4_n step3_n step2_n step1_n step0_n tail}
foreach {bit x} $bit_x {
    place xswitch_${bit}p sky130_fd_pr__nfet_01v8 $x $row_p -0.365 -0.69 w 0.5 l 0.15 nf 1 guard 0
    place xswitch_${bit}n sky130_fd_pr__nfet_01v8 $x $row_n -0.365 -0.69 w 0.5 l 0.15 nf 1 guard 0
    # gates joined between the rows, and the trim line down to the bottom edge
    rect metal1 [expr {$x - 0.145}] [expr {$row_p + 0.41}] [expr {$x + 0.145}] [expr {$row_n - 0.41}]
    rect metal1 [expr {$x - 0.145}] [expr {$row_p - 0.75}] [expr {$x + 0.145}] [expr {$row_p - 0.41}]
    rect metal1 [expr {$x - 0.145}] [expr {$row_n + 0.41}] [expr {$x + 0.145}] [expr {$row_n + 0.75}]
    stack $x 17.15
    rect metal3 [expr {$x - 0.15}] [expr {$base - 0.085}] [expr {$x + 0.15}] 17.15
    port_label "trim\[$bit\]" metal3 [expr {$x - 0.15}] [expr {$base - 0.085}] [expr {$x + 0.15}] [expr {$base + 0.5}]
}
foreach {row chain} [list $row_p $chain_p $row_n $chain_n] {
    set k 0
    foreach {bit x} $bit_x {
        set left [lindex $chain $k]
        set right [lindex $chain [expr {$k + 1}]]
        rect metal1 [expr {[lane $left] - 0.2}] [expr {$row - 0.2}] [expr {$x - 0.105}] [expr {$row + 0.2}]
        rect metal1 [expr {$x + 0.105}] [expr {$row - 0.2}] [expr {[lane $right] + 0.2}] [expr {$row + 0.2}]
        incr k
    }
    foreach net $chain {via [lane $net] $row h}
}

# lanes from the rows down to the array
foreach {net low} [list \
    step4_p 14.25 step4_n 13.75 step3_p 13.25 step3_n 12.75 \
    step0_p 13.25 step0_n [expr {$poly_top - 0.6}] tail [expr {$bias_y + 0.4}]] {
    set high [expr {[string match *_p $net] ? $row_p : $row_n}]
    vwire metal2 [lane $net] $low $high
}
via [lane step0_n] [expr {$poly_top - 0.6}]

# Lanes of the bottom nodes ride down the array on metal3
proc riser {net y_land} {
    set x [lane $net]
    set high [expr {[string match *_p $net] ? $::row_p : $::row_n}]
    vwire metal2 $x 15.2 $high
    hop $x 15.2
    vwire metal3 $x $y_land 15.2 0.15
    hop $x $y_land
}
riser step2_p $step2p_y
riser step1_n $step1n_y
set step2n_y [expr {[bottom_low 31] + 0.45}]
riser step2_n $step2n_y
hwire metal2 [column_x 31] [lane step2_n] $step2n_y
via [column_x 31] $step2n_y h
set step1p_y [expr {[bottom_low 35] + 0.7}]
riser step1_p $step1p_y
hwire metal2 [column_x 35] [lane step1_p] $step1p_y
via [column_x 35] $step1p_y h

# Tail and bias diode under the short strips
# M5 drains into the tail node through the lane at the right edge, M6 is the diode.
set diode_x 39.6
set tail_x 45.0
place xm6 sky130_fd_pr__nfet_01v8 $diode_x $bias_y -2.29 -1.285 w 2 l 4 nf 1 guard 0 botc 0
place xm5 sky130_fd_pr__nfet_01v8 $tail_x $bias_y -2.29 -1.285 w 2 l 4 nf 1 guard 0 botc 0
rect metal1 [expr {$diode_x - 1.98}] [expr {$bias_y + 1.005}] $right_ring [expr {$bias_y + 1.235}]
rect metal1 [expr {$diode_x + 2.03}] [expr {$bias_y + 0.8}] [expr {$diode_x + 2.26}] [expr {$bias_y + 1.1}]
pin ibias metal1 [expr {$right_ring - 0.6}] [expr {$bias_y + 1.005}] [expr {$right_ring + 0.085}] [expr {$bias_y + 1.235}]
rect locali [expr {$diode_x - 2.23}] $base [expr {$diode_x - 2.06}] $bias_y
rect locali [expr {$tail_x - 2.23}] $base [expr {$tail_x - 2.06}] $bias_y
via [lane tail] [expr {$bias_y + 0.4}]
set tail_head [expr {[bottom_low 38] + 0.6}]
via [column_x 38] $tail_head h
hwire metal2 [column_x 38] [lane tail] $tail_head

# Input pair
# Row 1 is A B B A, row 2 B A A B. The B gates (inn) face outwards and the A gates
# (inp) meet in the channel. out leaves row 1 upwards and row 2 downwards to the two
# tracks that meet at the left edge; mirror leaves both rows into the channel and
# runs right to the load's outer mirror drain, so the two never meet.
set row1 21.82
set row2 18.0
set dummy_x 4.4
set single_x [expr {$dummy_x + 5.43}]
set double_x [expr {$dummy_x + 13.005}]
set single_r [expr {$dummy_x + 20.58}]
set dummy_r [expr {$dummy_x + 26.01}]
set single {sky130_fd_pr__nfet_01v8_lvt -2.29 -1.785 w 3 l 4 nf 1 guard 0}
set double_top {sky130_fd_pr__nfet_01v8_lvt -4.435 -1.785 w 3 l 4 nf 2 guard 0}
place xdummy_1l {*}[lreplace $single 1 0 $dummy_x $row1] topc 0
place xa_1l {*}[lreplace $single 1 0 $single_x $row1] topc 0
place xbb_1 {*}[lreplace $double_top 1 0 $double_x $row1] botc 0
place xa_1r {*}[lreplace $single 1 0 $single_r $row1] topc 0
place xdummy_1r {*}[lreplace $single 1 0 $dummy_r $row1] topc 0
place xdummy_2l {*}[lreplace $single 1 0 $dummy_x $row2] botc 0
place xb_2l {*}[lreplace $single 1 0 $single_x $row2] topc 0
place xaa_2 {*}[lreplace $double_top 1 0 $double_x $row2] botc 0
place xb_2r {*}[lreplace $single 1 0 $single_r $row2] topc 0
place xdummy_2r {*}[lreplace $single 1 0 $dummy_r $row2] botc 0

set strip_l [expr {$single_x - 2.145}]
set strip_li [expr {$single_x + 2.145}]
set strip_ri [expr {$single_r - 2.145}]
set strip_r [expr {$single_r + 2.145}]
set double_l [expr {$double_x - 4.29}]
set double_r [expr {$double_x + 4.29}]

# Dummies: gates, drains and sources on one metal1 band in the channel, tied to the
# ring on li at the left and on metal1 up to the ring's top side at the right
foreach x [list $dummy_x $dummy_r] {
    rect metal1 [expr {$x - 2.26}] [expr {$row2 + 1.3}] [expr {$x + 2.26}] [expr {$row1 - 1.3}]
}
foreach y [list $row1 $row2] {
    rect locali 0 [expr {$y - 0.1}] [expr {$dummy_x - 2.145}] [expr {$y + 0.1}]
}
rect metal1 [expr {$dummy_r + 2.03}] [expr {$row1 + 1.5}] [expr {$dummy_r + 2.26}] $top_ring
rect metal1 [expr {$dummy_r + 1.945}] [expr {$top_ring - 0.25}] [expr {$dummy_r + 2.345}] [expr {$top_ring + 0.145}]
rect mcon [expr {$dummy_r + 2.06}] [expr {$top_ring - 0.085}] [expr {$dummy_r + 2.23}] [expr {$top_ring + 0.085}]

# inp: A gates of row 1 (bottom pads) and of row 2 (top pads) joined through the
# channel, stepping between the neighbouring strips
set inp_low [expr {$row2 + 1.505}]
set inp_high [expr {$row1 - 1.505}]
rect metal1 [expr {$single_x - 1.98}] [expr {$row1 - 1.735}] 12.8 $inp_high
rect metal1 12.3 $inp_low 12.8 $inp_high
rect metal1 12.3 $inp_low 22.5 [expr {$row2 + 1.735}]
rect metal1 22.0 $inp_low 22.5 $inp_high
rect metal1 22.0 [expr {$row1 - 1.735}] [expr {$single_r + 1.98}] $inp_high
via 26.5 [expr {$row1 - 1.62}] h
hwire metal2 26.5 $right_ring [expr {$row1 - 1.62}]
pin inp metal2 [expr {$right_ring - 0.6}] [expr {$row1 - 1.76}] [expr {$right_ring + 0.085}] [expr {$row1 - 1.48}]

# inn: B gates on bars above row 1 and below row 2, joined by a metal1 lane at the left
set inn_x 1.45
rect metal1 [expr {$double_x - 4.125}] [expr {$row1 + 1.505}] [expr {$double_x + 4.125}] [expr {$row1 + 2.3}]
rect metal1 [expr {$inn_x - 0.15}] [expr {$row1 + 2.0}] [expr {$double_x + 4.125}] [expr {$row1 + 2.3}]
foreach x [list $single_x $single_r] {
    rect metal1 [expr {$x - 1.98}] [expr {$row2 - 2.3}] [expr {$x + 1.98}] [expr {$row2 - 1.505}]
}
rect metal1 [expr {$inn_x - 0.15}] [expr {$row2 - 2.3}] [expr {$single_r + 1.98}] [expr {$row2 - 2.0}]
rect metal1 [expr {$inn_x - 0.15}] 14.7 [expr {$inn_x + 0.15}] [expr {$row1 + 2.3}]
via $inn_x 14.85 h
pin inn metal2 -0.085 14.71 $inn_x 14.99

# out: row 1's B drain up to the upper track, row 2's B drains down to the lower
# track, both tracks to a lane at the left edge with the pin
set out_x 0.75
set out_low 15.3
set out_high [expr {$row1 + 2.75}]
via $double_x [expr {$row1 + 1.2}]
vwire metal2 $double_x [expr {$row1 + 1.2}] $out_high
foreach x [list $strip_l $strip_r] {
    via $x [expr {$row2 - 1.0}]
    vwire metal2 $x $out_low [expr {$row2 - 1.0}]
}
hwire metal2 $out_x $strip_r $out_low
vwire metal2 $out_x $out_low $out_high
pin out metal2 -0.085 19.86 $out_x 20.14

# mirror: A drains of both rows into a metal3 track in the channel. The track keeps to
# the side of the channel where the A gates' inp pads are, so that it never passes over
# the ends of the B gates (inn).
set mirror_low 19.62
set mirror_y [expr {$row1 - 1.62}]
set mirror_jog 22.1
stack $strip_li [expr {$row1 - 1.05}]
vwire metal3 $strip_li $mirror_low [expr {$row1 - 1.05}] 0.15
stack $strip_ri [expr {$row1 - 1.05}]
vwire metal3 $strip_ri $mirror_y [expr {$row1 - 1.05}] 0.2
via $double_x [expr {$row2 + 1.1}]
vwire metal2 $double_x [expr {$row2 + 1.1}] $mirror_low
hop $double_x $mirror_low
hwire metal3 $strip_li $mirror_jog $mirror_low 0.15
vwire metal3 $mirror_jog $mirror_low $mirror_y 0.15

# Sources on metal3 bars across each row, down to the array's first strips at the left.
# The source_p bars cross the source_n lane on a short metal2 bridge.
set source_p_x [column_x 1]
set source_n_x [column_x 4]
foreach {row net y strips} [list \
    $row1 source_n [expr {$row1 - 0.25}] [list $double_l $double_r] \
    $row1 source_p [expr {$row1 + 0.7}] [list $strip_l $strip_r] \
    $row2 source_n [expr {$row2 - 0.7}] [list $strip_li $strip_ri] \
    $row2 source_p [expr {$row2 + 0.4}] [list $double_l $double_r]] {
    foreach x $strips {stack $x $y}
    if {$net eq "source_n"} {
        hwire metal3 $source_n_x [lindex $strips end] $y 0.15
    } else {
        hwire metal3 $source_p_x [expr {$source_n_x - 0.8}] $y 0.15
        hop [expr {$source_n_x - 0.8}] $y
        hwire metal2 [expr {$source_n_x - 0.8}] [expr {$source_n_x + 0.8}] $y
        hop [expr {$source_n_x + 0.8}] $y
        hwire metal3 [expr {$source_n_x + 0.8}] [lindex $strips end] $y 0.15
    }
}
foreach {x top} [list $source_p_x [expr {$row1 + 0.7}] $source_n_x [expr {$row1 - 0.25}]] {
    stack $x 13.0
    vwire metal3 $x 13.0 $top 0.15
}

# PMOS load
# Eighteen fingers of w 10 l 2 in one diffusion, a dummy at each end with every terminal
# on vdd. Drains from the left: mirror, out, out, mirror, mirror, out, out, mirror. The
# gates are contacted on top, where the mirror drains join their bar and the sources
# rise to the vdd rail on metal2. The out drains leave at the bottom only, straight down
# to the upper out track, and the pair's mirror comes up on metal3 to the outermost mirror
# drain at the right, clear of every out drain.
set load_x 23.9
set load_y 32.35
place xload sky130_fd_pr__pfet_01v8 $load_x $load_y -20.935 -5.49 w 10 l 2 nf 18 guard 0 botc 0 viadrn 0 viasrc 0 diffcov 4
proc strip {k} {return [expr {$::load_x + 2.29 * $k}]}
set strip_top [expr {$load_y + 4.5}]
set strip_bottom [expr {$load_y - 4.9}]
set gate_bar [expr {$load_y + 5.025}]
set rail_low 38.3

rect metal1 [expr {[strip -8] + 0.165}] $gate_bar [expr {[strip 8] - 0.165}] [expr {$gate_bar + 0.425}]
foreach k {-7 -1 1 7} {
    drain [strip $k] $strip_top
    vwire metal2 [strip $k] $strip_top [expr {$gate_bar + 0.225}]
    via [strip $k] [expr {$gate_bar + 0.225}]
}
foreach k {-9 -8 -6 -4 -2 0 2 4 6 8 9} {
    drain [strip $k] $strip_top
    vwire metal2 [strip $k] $strip_top [expr {$rail_low + 0.3}]
    via [strip $k] [expr {$rail_low + 0.3}]
}
foreach x [list [expr {([strip -9] + [strip -8]) / 2.0}] [expr {([strip 8] + [strip 9]) / 2.0}]] {
    via $x [expr {$gate_bar + 0.115}] h
    vwire metal2 $x [expr {$gate_bar + 0.115}] [expr {$rail_low + 0.3}]
    via $x [expr {$rail_low + 0.3}]
}
foreach k {-5 -3 3 5} {
    drain [strip $k] $strip_bottom
    vwire metal2 [strip $k] $out_high $strip_bottom
}
hwire metal2 $out_x [strip 5] $out_high

set mirror_x [strip 7]
drain $mirror_x $strip_bottom
vwire metal2 $mirror_x 26.9 $strip_bottom
hop $mirror_x 26.9
vwire metal3 $mirror_x $mirror_y 26.9 0.15
hwire metal3 $mirror_jog $mirror_x $mirror_y 0.15

# Rings and well
# A vss plate on metal1 covers the ring's top side and the well's margin under the out
# drains, so that neither the out track nor the drains' risers see the well.
ring 0 $base $right_ring $top_ring psc psd
rect metal1 0.3 [expr {$top_ring - 0.145}] 37.0 [expr {$strip_bottom - 0.33}]
rect mcon 0.4 [expr {$top_ring - 0.085}] 36.9 [expr {$top_ring + 0.085}]
rect nwell 0.935 $well_bottom 46.865 $well_top
ring 1.2 $load_ring_bottom 46.6 $load_ring_top nsc nsd

# Supply rails and pins: vdd along the top edge, vss along the bottom
rect metal1 0.935 $rail_low 46.865 [expr {$load_ring_top + 0.15}]
rect mcon 1.5 [expr {$load_ring_top - 0.085}] 46.3 [expr {$load_ring_top + 0.085}]
port_label vdd metal1 0.935 $rail_low 46.865 [expr {$load_ring_top + 0.15}]
rect metal1 -0.085 [expr {$base - 0.145}] [expr {$right_ring + 0.085}] [expr {$base + 0.145}]
rect mcon 0.3 [expr {$base - 0.085}] [expr {$right_ring - 0.3}] [expr {$base + 0.085}]
port_label vss metal1 -0.085 [expr {$base - 0.145}] [expr {$right_ring + 0.085}] [expr {$base + 0.145}]

gds write leak_ota.gds
quit -noprompt
