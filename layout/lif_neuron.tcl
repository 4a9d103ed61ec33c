# lif_neuron: the five drawn blocks placed as one tile and wired pin to pin

drc off
snap internal
source [file join [file dirname [info script]] draw.tcl]
set blocks [file normalize [file join [file dirname [info script]] .. build layout]]

# Blocks, read from their own GDS
foreach block {bias_mirror leak_ota membrane threshold_comparator refractory_oneshot} {
    gds read [file join $blocks $block.gds]
}

# Magic answers in internal units, so one um is measured once
load lif_neuron -silent
box 0 0 1um 1um
set per_um [expr {double([lindex [box values] 2])}]

proc in_um {values} {
    global per_um
    lmap value $values {expr {$value / $per_um}}
}

# Each block is read in one visit, its bounding box and then its labels, in its own
# um: Magic loses the box's coordinates when a cell is loaded a second time.
foreach {block labels} {
    bias_mirror {vdd vss iref ileak icomp irefr itest}
    leak_ota {vdd vss ibias inp out inn trim[4] trim[3] trim[2] trim[1] trim[0]}
    membrane {vdd vss iin itest test_en vmem}
    threshold_comparator {vdd vss ibias inp inn out}
    refractory_oneshot {vdd vss ibias fire vmem v_reset spike}
} {
    load $block
    select top cell
    set size($block) [in_um [box values]]
    select clear
    foreach label $labels {
        box 0 0 0 0
        findlabel $label
        if {[box values] eq {0 0 0 0}} {error "no label $label in $block"}
        set local($block,$label) [in_um [box values]]
    }
}
proc width {block} {global size; expr {[lindex $size($block) 2] - [lindex $size($block) 0]}}
proc height {block} {global size; expr {[lindex $size($block) 3] - [lindex $size($block) 1]}}

# Placement
# put draws a block with the lower left of its bounding box at (x, y), flipped left to
# right (sideways) or top to bottom (upsidedown) if asked; Magic flips a cell in place,
# inside its own bounding box
proc put {instance block x y {flip none}} {
    global placed
    box ${x}um ${y}um ${x}um ${y}um
    getcell $block
    identify $instance
    if {$flip ne "none"} {
        select cell $instance
        $flip
    }
    select clear
    set placed($block) [list $x $y $flip]
}

# a point of a block in the tile's um
proc at {block x y} {
    global size placed
    lassign $size($block) x0 y0 x1 y1
    lassign $placed($block) px py flip
    set tx [expr {$flip eq "sideways" ? $px + $x1 - $x : $px + $x - $x0}]
    set ty [expr {$flip eq "upsidedown" ? $py + $y1 - $y : $py + $y - $y0}]
    list $tx $ty
}

# a label's centre in the tile's um
proc pin_at {block label} {
    global local
    lassign $local($block,$label) x0 y0 x1 y1
    at $block [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}
proc pin_x {block label} {lindex [pin_at $block $label] 0}
proc pin_y {block label} {lindex [pin_at $block $label] 1}

# a vertical wire from y to the tile's edge at edge (0 or the top), ending exactly there
proc edge_wire {layer x y edge half} {
    set inner [expr {$edge > $y ? $y - $half : $y + $half}]
    rect $layer [expr {$x - $half}] [expr {min($inner, $edge)}] [expr {$x + $half}] [expr {max($inner, $edge)}]
}
# via stack from metal1 to metal3
proc stack {x y {direction v}} {
    via $x $y $direction
    via2 $x $y
}

# Floor plan
# Two columns either side of a channel that holds vmem. On the left, from the bottom:
# the membrane, the comparator (flipped, so that its input faces the channel and its
# output the far side) and the one-shot, each with its right edge at the channel. On
# the right: the bias mirror on the vss rail and the leak OTA above it upside down, so
# that the two share vdd in the gap between them and the OTA's out and inn face the
# channel beside its substrate ring, well above its n-well. vmem is one metal2 trunk
# up the channel from the OTA's out to the one-shot's vmem, with stubs to the
# membrane, to the OTA's inn and, along the corridor between the membrane's and the
# comparator's vss, to the comparator's inp. Nothing that follows the rail crosses
# the channel beside the trunk: the bias currents cross below it, at the bottom.
set rail 1.2
set left_strip 2.0
set channel 2.6
set x_channel [expr {$left_strip + [width refractory_oneshot]}]
set x_right [expr {$x_channel + $channel}]
set trunk [expr {$x_channel + 0.95}]

set membrane_y 3.3
set corridor 1.3
set gap 1.8
set comparator_inset 3.0
set oneshot_gap 1.6

load lif_neuron
put xmembrane membrane [expr {$x_channel - [width membrane]}] $membrane_y
set membrane_top [expr {$membrane_y + [height membrane]}]
set comparator_y [expr {$membrane_top + $corridor}]
set comparator_x [expr {$x_channel - $comparator_inset - [width threshold_comparator]}]
put xcomparator threshold_comparator $comparator_x $comparator_y sideways
set comparator_top [expr {$comparator_y + [height threshold_comparator]}]
set oneshot_y [expr {$comparator_top + $gap}]
put xoneshot refractory_oneshot $left_strip $oneshot_y
set oneshot_top [expr {$oneshot_y + [height refractory_oneshot]}]

# the bias mirror is placed by its own origin, the bottom of its vss rail, so that
# the rail lies on the tile's whatever the block draws below it
lassign $size(bias_mirror) x0 y0 x1 y1
put xbias bias_mirror [expr {$x_right + $x0}] $y0
set bias_top $y1
set leak_y [expr {$bias_top + $oneshot_gap}]
put xleak leak_ota $x_right $leak_y upsidedown
set leak_right [expr {$x_right + [width leak_ota]}]
set leak_top [expr {$leak_y + [height leak_ota]}]

# right strip: e_leak, ileak, the OTA's vss strap on metal2 and the vdd strap
set e_leak_x [expr {$leak_right + 0.7}]
set ileak_x [expr {$e_leak_x + 0.8}]
set vss_strap_x [expr {$ileak_x + 0.85}]
set vdd_strap_x0 [expr {$vss_strap_x + 0.75}]
set vdd_strap_x1 [expr {$vdd_strap_x0 + 1.0}]
set width [expr {$vdd_strap_x1 + 0.3}]
set height [expr {$oneshot_top + $rail}]

# Rails
# vss along the bottom and vdd along the top span the whole width, so tiles abut in a
# row. Over the bias mirror the bottom rail is only as tall as the block's own rail,
# since its itest pin lies just above it.
set bias_right [expr {$x_right + [width bias_mirror]}]
rect metal1 0 0 $width 0.5
rect metal1 0 0.5 [expr {$x_right - 0.3}] $rail
rect metal1 [expr {$bias_right + 0.3}] 0.5 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height

# left strip: vdd strap up to the top rail
set vdd_left0 0.3
set vdd_left1 1.5
rect metal1 $vdd_left0 [expr {$membrane_y - 0.2}] $vdd_left1 $height

# membrane vdd (bottom side) to the left strap
lassign [at membrane 0 0] x y
rect metal1 $vdd_left0 $y $x [expr {$y + 0.645}]

# one-shot vdd: its rail ends at the block's top edge, which the top rail abuts

# comparator vdd: its pad up into the gap and a bar to the left strap
lassign [at threshold_comparator 14.06 9.555] pad_x0 pad_y0
lassign [at threshold_comparator 11.94 9.845] pad_x1 pad_y1
set vdd_bar_y0 [expr {$comparator_top + 0.3}]
set vdd_bar_y1 [expr {$vdd_bar_y0 + 0.5}]
rect metal1 [expr {min($pad_x0, $pad_x1)}] [expr {min($pad_y0, $pad_y1)}] [expr {max($pad_x0, $pad_x1)}] $vdd_bar_y1
rect metal1 $vdd_left0 $vdd_bar_y0 [expr {max($pad_x0, $pad_x1)}] $vdd_bar_y1

# vss strap on metal2 in the free zone left of the membrane and the comparator, from
# the bottom rail to the one-shot's vss rail, taking the membrane's vss (its top side)
# and through it the comparator's
set vss_left [expr {$left_strip + 3.6}]
vwire metal2 $vss_left 0.6 [expr {$oneshot_y + 0.4}] 0.3
via $vss_left 0.6 square
via $vss_left [expr {$oneshot_y + 0.4}] square
lassign [at membrane 0 34.3] x y
rect metal1 [expr {$vss_left - 0.3}] $y $x [expr {$y + 0.5}]
via $vss_left [expr {$y + 0.25}] square
lassign [at threshold_comparator 14.06 0.355] pad_x0 pad_y0
lassign [at threshold_comparator 11.94 0.645] pad_x1 pad_y1
rect metal1 [expr {min($pad_x0, $pad_x1)}] [expr {$membrane_top - 0.5}] [expr {max($pad_x0, $pad_x1)}] [expr {max($pad_y0, $pad_y1)}]

# bias mirror and leak OTA: vdd plate across the gap between them, out to the strap
# at the right edge, which rises to the top rail
# straps 1 um wide rather than one plate, so that neither rail becomes wide metal
foreach offset {3 13 23 33 43} {
    set x [expr {$x_right + $offset}]
    rect metal1 $x [expr {$bias_top - 0.2}] [expr {$x + 1.0}] [expr {$leak_y + 0.4}]
}
rect metal1 [expr {$x_right + 43}] [expr {$bias_top + 0.5}] $vdd_strap_x1 [expr {$bias_top + 1.1}]
rect metal1 $vdd_strap_x0 [expr {$bias_top + 0.5}] $vdd_strap_x1 $height

# the OTA's vss (its top side, the block being upside down) down the metal2 strap
lassign [at leak_ota 47.835 -0.855] x y
rect metal1 [expr {$x - 0.3}] $y [expr {$vss_strap_x + 0.3}] [expr {$y + 0.29}]
via $vss_strap_x [expr {$y + 0.145}] h
vwire metal2 $vss_strap_x 0.6 [expr {$y + 0.145}] 0.25
via $vss_strap_x 0.6 square

# vmem
# One metal2 trunk up the channel. Its ends are the OTA's out and the one-shot's vmem.
set trunk_w 0.4
set out_y [pin_y leak_ota out]
set oneshot_vmem_y [pin_y refractory_oneshot vmem]
vwire metal2 $trunk $out_y $oneshot_vmem_y [expr {$trunk_w / 2.0}]
foreach {block label} {membrane vmem refractory_oneshot vmem} {
    hwire metal2 $trunk [pin_x $block $label] [pin_y $block $label] [expr {$trunk_w / 2.0}]
}
# the OTA's pins are 0.28 and 0.26 tall, with its own out track just inside them
foreach {label y0 y1} {out 19.86 20.14 inn 14.72 14.98} {
    lassign [at leak_ota 0.3 $y0] x ya
    lassign [at leak_ota 0.3 $y1] x yb
    rect metal2 $trunk [expr {min($ya, $yb)}] $x [expr {max($ya, $yb)}]
}

# comparator inp: along the corridor, then up to the pin at the block's bottom edge
set stub_y [expr {$membrane_top + $corridor / 2.0}]
set inp_x [pin_x threshold_comparator inp]
hwire metal2 $trunk $inp_x $stub_y [expr {$trunk_w / 2.0}]
vwire metal2 $inp_x $stub_y [expr {$comparator_y + 0.3}] 0.13

# Bias currents
# They leave the bias mirror's left edge and top edge and cross the channel below the
# trunk. itest, irefr and icomp then run along the bottom on metal3, under the
# membrane's pins, and irefr and icomp rise in the free zone at the left.
set itest_y 0.65
set irefr_y 1.3
set icomp_y 1.95
set irefr_rise [expr {$vss_left + 1.2}]
set icomp_rise [expr {$irefr_rise + 1.0}]
set irefr_down [expr {$x_channel + 1.95}]
set icomp_down [expr {$x_channel + 1.3}]

# metal3 down the channel from y to the bottom track at low_y, west along it and up
# the free zone at rise_x to gap_y, then metal2 east under the one-shot to to_x and
# metal3 up or down to to_y
proc round_the_bottom {down_x y low_y rise_x gap_y to_x to_y} {
    vwire metal3 $down_x $y $low_y 0.15
    hwire metal3 $down_x $rise_x $low_y 0.15
    vwire metal3 $rise_x $low_y $gap_y 0.15
    via2 $rise_x $gap_y
    hwire metal2 $rise_x $to_x $gap_y 0.15
    via2 $to_x $gap_y
    vwire metal3 $to_x $gap_y $to_y 0.15
}

# itest: via2 onto the bias mirror's own metal2, west along the bottom to the membrane's pin
lassign [at bias_mirror 1.6 1.35] x y
via2 $x $y
vwire metal3 $x $y $itest_y 0.2
hwire metal3 $x [pin_x membrane itest] $itest_y 0.2
set membrane_pin_y [expr {$membrane_y + 0.25}]
vwire metal2 [pin_x membrane itest] $itest_y $membrane_pin_y 0.13
via2 [pin_x membrane itest] $itest_y

# irefr: metal1 out of the bias mirror's left edge into the channel, down, west, up
# the free zone, east under the one-shot and up to its ibias
lassign [at bias_mirror 0 5.22] x y
rect metal1 [expr {$irefr_down - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
stack $irefr_down $y
set to_x [pin_x refractory_oneshot ibias]
set to_y [pin_y refractory_oneshot ibias]
round_the_bottom $irefr_down $y $irefr_y $irefr_rise [expr {$comparator_top + 1.2}] $to_x $to_y
stack $to_x $to_y h

# icomp: up from the bias mirror's top edge into the gap, west to the channel, down,
# west along the bottom, up the free zone to the gap under the one-shot, east and down
# into the comparator onto its ibias strip
lassign [at bias_mirror 16.765 16.4] x y
set gap_wire_y [expr {$bias_top + 0.8}]
vwire metal2 $x [expr {$y - 0.3}] $gap_wire_y 0.13
hwire metal2 $x $icomp_down $gap_wire_y 0.15
via2 $icomp_down $gap_wire_y
lassign [at threshold_comparator 18.615 2.4] to_x to_y
round_the_bottom $icomp_down $gap_wire_y $icomp_y $icomp_rise [expr {$comparator_top + 0.5}] $to_x $to_y
stack $to_x $to_y

# ileak: up from the bias mirror's top edge into the gap, east to the right strip, up
# to the OTA's ibias at its right edge
lassign [at bias_mirror 26.435 16.4] x y
vwire metal2 $x [expr {$y - 0.3}] $gap_wire_y 0.13
hwire metal2 $x $ileak_x $gap_wire_y 0.15
via2 $ileak_x $gap_wire_y
lassign [at leak_ota 47.72 1.72] to_x to_y
vwire metal3 $ileak_x $gap_wire_y $to_y 0.15
hwire metal3 $ileak_x $to_x $to_y 0.15
stack $to_x $to_y h

# fire: comparator's out (its left edge, the block being flipped) up to the one-shot's fire
lassign [at threshold_comparator 27.3 2.14] x y
set from_x [expr {$x - 0.6}]
rect metal1 [expr {$from_x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.5}] [expr {$y + 0.25}]
stack $from_x $y
set to_x [expr {[pin_x refractory_oneshot fire] - 1.35}]
set to_y [pin_y refractory_oneshot fire]
stack $to_x $to_y h
vwire metal3 $from_x $y $to_y 0.15
via3 $from_x $to_y
via3 $to_x $to_y
rect metal3 [expr {$to_x - 0.3}] [expr {$to_y - 0.3}] [expr {$to_x + 0.3}] [expr {$to_y + 0.3}]
hwire metal4 $from_x $to_x $to_y 0.3

# Tile pins
# Signals leave on the top and bottom edges only, so that abutting tiles touch
# rails and nothing else. Pins are made in the schematic's port order.
set pin_depth 0.5
pin vdd metal1 0 [expr {$height - $rail}] $width $height
pin vss metal1 0 0 $width 0.5

# iref: the bias mirror's left edge metal2 straight down
lassign [at bias_mirror 0.2 4.2] x y
edge_wire metal2 $x $y 0 0.15
pin iref metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $pin_depth

# iin: the membrane's pin down to the bottom edge
set x [pin_x membrane iin]
edge_wire metal2 $x $membrane_pin_y 0 0.13
pin iin metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $pin_depth

# e_leak: the OTA's inp, stacked on its pin, east and down the right strip
lassign [at leak_ota 47.5 20.2] x y
via2 $x $y
hwire metal3 $x $e_leak_x $y 0.15
edge_wire metal3 $e_leak_x $y 0 0.15
pin e_leak metal3 [expr {$e_leak_x - 0.15}] 0 [expr {$e_leak_x + 0.15}] $pin_depth

# v_thr: the comparator's inn at its right edge (the block being flipped), out east
# of the block, up through the one-shot's right end to the top edge
lassign [at threshold_comparator -0.965 4.37] x y
set up_x [expr {$x + 1.0}]
rect metal1 [expr {$x - 0.5}] [expr {$y - 0.13}] [expr {$up_x + 0.2}] [expr {$y + 0.13}]
stack $up_x $y h
edge_wire metal3 $up_x $y $height 0.15
pin v_thr metal3 [expr {$up_x - 0.15}] [expr {$height - $pin_depth}] [expr {$up_x + 0.15}] $height

# v_reset: via2 onto the one-shot's own v_reset metal2, a jog left, then up clear of its vmem line
lassign $local(refractory_oneshot,v_reset) x0 y0 x1 y1
lassign [at refractory_oneshot [expr {($x0 + $x1) / 2.0 - 1.57}] [expr {$y0 - 2.1}]] x y
via2 $x $y
set up_x [expr {$x - 1.8}]
rect metal3 [expr {$up_x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
edge_wire metal3 $up_x $y $height 0.25
pin v_reset metal3 [expr {$up_x - 0.25}] [expr {$height - $pin_depth}] [expr {$up_x + 0.25}] $height

# test_en: the membrane's pin down to the bottom edge
set x [pin_x membrane test_en]
edge_wire metal2 $x $membrane_pin_y 0 0.13
pin test_en metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $pin_depth

# spike: stacked on the one-shot's spike line, up to the top edge
set x [expr {[pin_x refractory_oneshot spike] + 0.745}]
set y [expr {[pin_y refractory_oneshot spike] - 4.765}]
stack $x $y
edge_wire metal3 $x $y $height 0.25
pin spike metal3 [expr {$x - 0.25}] [expr {$height - $pin_depth}] [expr {$x + 0.25}] $height

# leak_trim: the OTA's metal3 pins (at its top, the block being upside down) straight up
foreach bit {4 3 2 1 0} {
    set x [pin_x leak_ota trim\[$bit\]]
    set y [expr {$leak_top - 0.6}]
    edge_wire metal3 $x $y $height 0.15
    pin leak_trim\[$bit\] metal3 [expr {$x - 0.15}] [expr {$height - $pin_depth}] [expr {$x + 0.15}] $height
}

select top cell
puts "tile [format %.2f $width] x [format %.2f $height] um"
gds write lif_neuron.gds
lef write lif_neuron.lef -hide
quit -noprompt
