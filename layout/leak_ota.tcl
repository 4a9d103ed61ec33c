# leak_ota: pair, trimmed degeneration and tail in a p-tap ring, PMOS load in an n-well ring

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
load leak_ota -silent

# place puts a kit device with the origin of its own cell at (x, y); the PCell is drawn
# about its origin, and origin_x/origin_y give the corner of its paint from there
proc place {name device x y origin_x origin_y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [expr {$x + $origin_x}]um [expr {$y + $origin_y}]um
    select clear
}

# li to metal2 on a drain strip of the load
proc drain {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via $x $y
}

# via from metal1 to metal3, with a via2 cut of the size Magic draws
proc stack {x y} {
    via $x $y
    via2 $x $y
    rect metal2 [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
}

# Floor plan
# Columns of the pair: dummies, A or B singles, the shared-diffusion pair in the middle.
# Row 1 (upper) is A B B A with its gates at the bottom, row 2 is B A A B with its gates
# at the top, so both rows' gates meet in the channel between them.
set centre 19.62
set dummy_left 3.6
set single_left 10.6
set single_right [expr {2 * $centre - $single_left}]
set dummy_right [expr {2 * $centre - $dummy_left}]
set row1 17.5
set row2 12.0
set left_ring -3.08
set right_ring 71.6
set bottom_ring -19.8

# Input pair
# Each finger is w 3 l 4. Row 1: A1L (source_p, mirror), BB1 (source_n, out, source_n),
# A1R (mirror, source_p). Row 2: B2L (out, source_n), AA2 (source_p, mirror, source_p),
# B2R (source_n, out). The dummies have every terminal on vss, which LVS drops.
set single {sky130_fd_pr__nfet_01v8_lvt -2.29 -1.785 w 3 l 4 nf 1 guard 0}
set double {sky130_fd_pr__nfet_01v8_lvt -4.435 -1.785 w 3 l 4 nf 2 guard 0}
place xdummy_1l {*}[lreplace $single 1 0 $dummy_left $row1] topc 0
place xa_1l {*}[lreplace $single 1 0 $single_left $row1] topc 0
place xbb_1 {*}[lreplace $double 1 0 $centre $row1] topc 0
place xa_1r {*}[lreplace $single 1 0 $single_right $row1] topc 0
place xdummy_1r {*}[lreplace $single 1 0 $dummy_right $row1] topc 0
place xdummy_2l {*}[lreplace $single 1 0 $dummy_left $row2] botc 0
place xb_2l {*}[lreplace $single 1 0 $single_left $row2] botc 0
place xaa_2 {*}[lreplace $double 1 0 $centre $row2] botc 0
place xb_2r {*}[lreplace $single 1 0 $single_right $row2] botc 0
place xdummy_2r {*}[lreplace $single 1 0 $dummy_right $row2] botc 0

# Degeneration
# Every segment is a hairpin of two strips in a group of six, dummy, pa, na, nb, pb,
# dummy, so that both sides share one centroid. The groups sit in three bands on either
# side of a channel that faces their near heads; the far heads join each hairpin.
# Band 1: fixed R1 to R4 and bit 4. Band 2: bits 3 and 2. Band 3: bits 1 and 0.
# Near heads on rows 1 and 2 carry the node that both groups of a band share.
set channel_left 31.59
set channel_right 41.2
set band_y {1 1.5 2 -6.54 3 -14.58}
proc row {band k} {
    global band_y
    return [expr {[dict get $band_y $band] + 0.345 + 1.17 * $k}]
}

# Above and below each band: substrate taps across the block, which also tie the
# dummy strips and keep the switches within latch-up distance of a tap
set tie_above {1 8.68 2 0.75 3 -7.29}
set tie_below {1 0.75 2 -7.29 3 -15.3}
foreach y {8.68 0.75 -7.29 -15.3} {
    tap $left_ring $y $right_ring $y 0 psc psd
}

proc group {name band l side} {
    global channel_left channel_right tie_above tie_below
    set length [expr {$l + 4.16}]
    if {$side eq "left"} {set x [expr {$channel_left - $length}]} else {set x $channel_right}
    set y [dict get $::band_y $band]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 $name l $l nx 6 guard 0
    select cell $name
    rotate 90
    move to ${x}um ${y}um
    select clear

    # far heads: pa to pb on metal2, na to nb on metal1
    if {$side eq "left"} {
        set inner [expr {$x + 1.6}]
        set outer [expr {$x + 0.03}]
    } else {
        set inner [expr {$x + $l + 2.56}]
        set outer [expr {$x + $l + 3.63}]
    }
    via $inner [row $band 1]
    via $inner [row $band 4]
    rect metal2 [expr {$inner - 0.13}] [row $band 1] [expr {$inner + 0.13}] [row $band 4]
    rect metal1 $outer [expr {[row $band 2] - 0.295}] [expr {$outer + 0.5}] [expr {[row $band 3] + 0.295}]

    # dummies to the li bars at both heads
    foreach head [list [expr {$x + 0.8}] [expr {$x + $l + 2.8}]] {
        rect locali $head [row $band 5] [expr {$head + 0.5}] [expr {[dict get $tie_above $band] + 0.085}]
        rect locali $head [expr {[dict get $tie_below $band] - 0.085}] [expr {$head + 0.5}] [row $band 0]
    }
}

group xfixed 1 29.23 left
group xbit4 1 24.97 right
group xbit3 2 12.69 left
group xbit2 2 6.54 right
group xbit1 3 3.45 left
group xbit0 3 1.88 right

# Channel
# Rows 1 and 2 cross the channel on metal1. Rows 3 and 4 run from their heads to
# vertical metal2 spines, which carry the nodes between bands and land on the switches.
set spine {source_p 32.59 source_n 33.3 step3_p 34.0 step3_n 35.2 step1_n 37.0 step1_p 38.2 tail 40.0}
proc spine {net} {return [dict get $::spine $net]}
proc line {band k} {
    rect metal1 31.0 [expr {[row $band $k] - 0.115}] 41.8 [expr {[row $band $k] + 0.115}]
}
proc stub {band k side net} {
    set x [spine $net]
    set y [row $band $k]
    if {$side eq "left"} {
        rect metal1 31.0 [expr {$y - 0.115}] [expr {$x + 0.16}] [expr {$y + 0.115}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.115}] 41.8 [expr {$y + 0.115}]
    }
    via $x $y h
}

# Switch: 0.5/0.15 on its side under a spine, source down to the row below, drain
# up to the spine, gate out to a trim line at the given side
proc trim_switch {name net band k gate_side} {
    set x [spine $net]
    set low [row $band $k]
    set y [expr {$low + 0.085}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 0.5 l 0.15 nf 1 guard 0
    select cell $name
    rotate 90
    move to [expr {$x - 0.69}]um ${y}um
    select clear
    rect metal1 [expr {$x - 0.25}] $low [expr {$x + 0.25}] [expr {$y + 0.26}]
    rect metal1 [expr {$x - 0.74}] [expr {$y + 0.195}] [expr {$x - 0.41}] [expr {$y + 0.535}]
    rect metal1 [expr {$x + 0.41}] [expr {$y + 0.195}] [expr {$x + 0.74}] [expr {$y + 0.535}]
    via $x [expr {$y + 0.585}] h
    set gate [expr {$x + ($gate_side eq "right" ? 0.625 : -0.625)}]
    stack $gate [expr {$y + 0.365}]
    return [list $gate [expr {$y + 0.365}]]
}

foreach band {1 2 3} {
    line $band 1
    line $band 2
}
stub 1 4 left source_p
stub 1 3 left source_n
stub 1 4 right step3_p
stub 1 3 right step3_n
stub 2 4 left step3_p
stub 2 3 left step3_n
stub 2 4 right step1_p
stub 2 3 right step1_n
stub 3 4 left step1_p
stub 3 3 left step1_n
stub 3 4 right tail
stub 3 3 right tail

# Switches by bit: p between rows 1 and 2, n between rows 2 and 3
set gate(4p) [trim_switch xswitch_4p step3_p 1 1 right]
set gate(4n) [trim_switch xswitch_4n step3_n 1 2 left]
set gate(3p) [trim_switch xswitch_3p step3_p 2 1 right]
set gate(3n) [trim_switch xswitch_3n step3_n 2 2 left]
set gate(2p) [trim_switch xswitch_2p step1_p 2 1 left]
set gate(2n) [trim_switch xswitch_2n step1_n 2 2 right]
set gate(1p) [trim_switch xswitch_1p step1_p 3 1 left]
set gate(1n) [trim_switch xswitch_1n step1_n 3 2 right]
set gate(0p) [trim_switch xswitch_0p tail 3 1 right]
set gate(0n) [trim_switch xswitch_0n tail 3 2 right]

# Spines
proc riser {net y0 y1} {
    set x [spine $net]
    rect metal2 [expr {$x - 0.14}] [expr {min($y0, $y1) - 0.13}] [expr {$x + 0.14}] [expr {max($y0, $y1) + 0.13}]
}
riser source_p [row 1 4] 9.0
riser source_n [row 1 3] 9.84
riser step3_p [row 1 4] [expr {[row 2 1] + 0.67}]
riser step3_n [row 1 3] [expr {[row 2 2] + 0.67}]
riser step1_p [row 2 4] [expr {[row 3 1] + 0.67}]
riser step1_n [row 2 3] [expr {[row 3 2] + 0.67}]

# Trim lines on metal3 down to the bottom edge. Bits 4 and 2 step aside in the gaps
# between bands, because bits 3 and 1 use the same columns below them.
set bottom_edge -20.1
proc trim_line {x0 x1 y_top y_jog} {
    set h 0.15
    rect metal3 [expr {$x0 - $h}] $y_jog [expr {$x0 + $h}] $y_top
    rect metal3 [expr {min($x0, $x1) - $h}] [expr {$y_jog - $h}] [expr {max($x0, $x1) + $h}] [expr {$y_jog + $h}]
    rect metal3 [expr {$x1 - $h}] $::bottom_edge [expr {$x1 + $h}] $y_jog
}
set trim_x {4 30.0 3 34.6 2 43.5 1 37.6 0 40.625}
trim_line 34.6 30.0 [lindex $gate(4n) 1] 0.4
trim_line 34.6 34.6 [lindex $gate(3n) 1] -10.0
trim_line 37.6 43.5 [lindex $gate(2n) 1] -7.6
trim_line 37.6 37.6 [lindex $gate(1n) 1] -14.0
trim_line 40.625 40.625 [lindex $gate(0n) 1] -14.0
foreach bit {4 3 2 1 0} {
    set x [dict get $trim_x $bit]
    port_label "trim\[$bit\]" metal3 [expr {$x - 0.15}] $bottom_edge [expr {$x + 0.15}] [expr {$bottom_edge + 0.6}]
}

# Bias diode and tail below band 3
# The tail's drain sits under the tail spine.
set bias_y -17.2
set tail_x [expr {[spine tail] + 2.145}]
set diode_x [expr {$tail_x - 5.0}]
place xm6 sky130_fd_pr__nfet_01v8 $diode_x $bias_y -2.29 -1.285 w 2 l 4 nf 1 guard 0 botc 0
place xm5 sky130_fd_pr__nfet_01v8 $tail_x $bias_y -2.29 -1.285 w 2 l 4 nf 1 guard 0 botc 0
rect metal1 [expr {$diode_x - 1.98}] [expr {$bias_y + 1.005}] [expr {$tail_x + 1.98}] [expr {$bias_y + 1.45}]
rect metal1 [expr {$diode_x + 2.03}] [expr {$bias_y + 0.8}] [expr {$diode_x + 2.26}] [expr {$bias_y + 1.1}]
pin ibias metal1 [expr {$diode_x - 0.9}] [expr {$bias_y + 1.005}] [expr {$diode_x + 0.1}] [expr {$bias_y + 1.45}]
rect metal1 [expr {$tail_x - 2.295}] [expr {$bias_y - 1.95}] [expr {$tail_x - 1.995}] [expr {$bias_y - 0.9}]
via [spine tail] [expr {$bias_y - 1.75}]
riser tail [row 3 4] [expr {$bias_y - 1.75}]
rect locali [expr {$diode_x - 2.23}] $bottom_ring [expr {$diode_x - 2.06}] $bias_y
rect locali [expr {$tail_x + 2.06}] $bottom_ring [expr {$tail_x + 2.23}] $bias_y

# PMOS load
# Eighteen fingers of w 10 l 2 in one diffusion, a dummy at each end with every
# terminal on vdd. The even strips and both ends are vdd, the odd ones drains, each
# shared by two fingers: mirror, out, out, mirror, mirror, out, out, mirror from the
# left, so M3 and M4 share one centroid. The well edge is 2.5 um from the dummies'
# outer gate edges. Every strip is left on li and each drain gets one contact at its
# foot, because full-length metal1 strips beside the mirror's gates added several fF
# from vmem to the mirror, which follows the rail.
set load_y 28.4
place xload sky130_fd_pr__pfet_01v8 $centre $load_y -20.935 -5.32 w 10 l 2 nf 18 guard 0 topc 0 viadrn 0 viasrc 0
rect locali -1.075 23.175 -0.845 23.6
rect locali 40.085 23.175 40.315 23.6

# Rings and well
ring $left_ring $bottom_ring $right_ring 20.9 psc psd
tap 38.9 10.3 38.9 20.9 1 psc psd
rect nwell -3.345 21.635 42.585 34.765
ring $left_ring 21.9 42.32 34.5 nsc nsd

# vss ties: pair dummies (gate, drain, source)
foreach x [list $dummy_left $dummy_right] {
    rect metal1 [expr {$x - 2.26}] 15.55 [expr {$x + 2.26}] 16.3
    rect metal1 [expr {$x - 2.26}] 13.2 [expr {$x + 2.26}] 13.95
}
rect locali $left_ring 17.4 1.54 17.6
rect locali $left_ring 11.9 1.54 12.1
rect locali 37.7 17.4 38.9 17.6
rect locali 37.7 11.9 38.9 12.1

# vdd ties: load sources and both dummies up to the ring
foreach k {-9 -8 -6 -4 -2 0 2 4 6 8 9} {
    set x [expr {$centre + 2.29 * $k}]
    rect locali [expr {$x - 0.085}] 33.5 [expr {$x + 0.085}] 34.5
}

# Gates in the channel
# inn joins the B gates on a bar over row 2, inp the A gates on a bar under row 1; each
# row's shared-diffusion pair reaches the far bar through a metal2 jumper.
rect metal1 15.495 13.505 23.745 13.95
rect metal1 15.495 15.55 23.745 15.995
rect metal1 10.45 13.5 10.75 14.55
rect metal1 28.49 13.5 28.79 14.55
rect metal1 10.45 14.25 28.79 14.55
rect metal1 10.45 14.85 10.75 15.9
rect metal1 28.49 14.85 28.79 15.9
rect metal1 10.45 14.85 28.79 15.15
via 22.6 15.75
via 22.6 14.4 h
rect metal2 22.47 14.4 22.73 15.75
via 21.0 13.73
via 21.0 15.0 h
rect metal2 20.87 13.73 21.13 15.0
pin inp metal1 11.5 14.85 12.5 15.15

# source_n: each row 1 B source down to the row 2 B source beside it
foreach {upper lower lane} {15.33 12.745 14.04  23.91 26.495 25.2} {
    via $upper 17.0 h
    via $lower 12.5 h
    rect metal2 [expr {min($upper, $lane)}] 16.87 [expr {max($upper, $lane)}] 17.13
    rect metal2 [expr {min($lower, $lane)}] 12.37 [expr {max($lower, $lane)}] 12.63
    rect metal2 [expr {$lane - 0.14}] 12.37 [expr {$lane + 0.14}] 17.13
}

# source_p: row 1 A sources down the outer lanes on metal1
foreach {strip lane} {8.455 6.65  30.785 32.59} {
    rect metal1 [expr {min($strip, $lane) - 0.15}] 17.35 [expr {max($strip, $lane) + 0.15}] 17.65
    rect metal1 [expr {$lane - 0.15}] 8.84 [expr {$lane + 0.15}] 17.65
    via $lane 9.0
}

# Row 2 sources down to their tracks: source_p at 9.0, source_n at 9.7
foreach {strip y} {15.33 9.0  23.91 9.0  12.745 9.7  26.495 9.7} {
    rect metal1 [expr {$strip - 0.115}] [expr {$y - 0.16}] [expr {$strip + 0.115}] 10.4
    via $strip $y
}
rect metal2 6.52 8.86 32.72 9.14
rect metal2 12.6 9.56 33.44 9.84

# mirror: row 2 shared drain up over the left B finger of row 1
via $centre 12.0 h
rect metal2 17.5 11.87 $centre 12.13
rect metal2 17.37 12.0 17.63 19.45
via 17.5 19.45

# mirror: row 1 A drains and the trunk up to the load's gate bar
rect metal1 12.63 19.1 12.86 19.6
rect metal1 12.63 19.3 14.65 19.6
rect metal1 14.35 19.3 14.65 22.8
rect metal1 26.38 19.1 26.61 19.6
rect metal1 24.59 19.3 26.61 19.6
rect metal1 24.59 19.3 24.89 22.8
rect metal1 17.37 19.29 17.63 22.8
rect metal1 1.465 22.75 37.775 23.375
foreach k {-7 -1 1 7} {
    set x [expr {$centre + 2.29 * $k}]
    drain $x [expr {$load_y - 4.5}]
    via $x 23.05
    rect metal2 [expr {$x - 0.13}] 23.05 [expr {$x + 0.13}] [expr {$load_y - 4.5}]
}

# out: row 2 B drains to a track under row 2 and up the right lane to a track over row 1
via 8.455 12.0 h
rect metal2 8.325 10.16 8.585 12.13
rect metal2 8.325 10.16 31.88 10.44
via 30.785 12.0 h
rect metal2 30.785 11.87 31.74 12.13
rect metal2 31.6 10.16 31.88 20.14
via $centre 18.9
rect metal2 19.49 18.9 19.75 20.14

# out: each load drain straight down across both rings to the track
foreach k {-5 -3 3 5} {
    set x [expr {$centre + 2.29 * $k}]
    drain $x [expr {$load_y - 4.5}]
    rect metal2 [expr {$x - 0.13}] 19.86 [expr {$x + 0.13}] [expr {$load_y - 4.5}]
}

# vmem pins
# out and inn are both vmem, joined by the follower outside the block, so both leave
# at the left edge on metal2 with nothing of vdd beside or over them.
rect metal2 -3.3 19.86 31.88 20.14
pin out metal2 -3.3 19.86 -2.6 20.14
via 10.6 14.4 h
rect metal2 -3.3 14.27 10.6 14.53
pin inn metal2 -3.3 14.27 -2.6 14.53

# Supply pins on the rings
pin vdd metal1 18.5 34.355 20.7 34.645
rect mcon 18.56 34.415 20.64 34.585
pin vss metal1 10.0 [expr {$bottom_ring - 0.145}] 12.2 [expr {$bottom_ring + 0.145}]
rect mcon 10.06 [expr {$bottom_ring - 0.085}] 12.14 [expr {$bottom_ring + 0.085}]

gds write leak_ota.gds
quit -noprompt
