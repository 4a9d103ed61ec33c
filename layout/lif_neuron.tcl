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
# put draws a block with the lower left of its bounding box at (x, y) and keeps
# the shift from the block's own coordinates to the tile's
proc put {instance block x y} {
    global size shift
    box ${x}um ${y}um ${x}um ${y}um
    getcell $block
    identify $instance
    select clear
    set shift($block) [list [expr {$x - [lindex $size($block) 0]}] [expr {$y - [lindex $size($block) 1]}]]
}

proc centre {box} {
    lassign $box x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# Floor plan
# Bottom row: the membrane, a 2 um channel and the leak OTA. Top row: the one-shot
# over the membrane, the comparator over the leak OTA's left end, then the bias
# mirror. vmem is one metal2 trunk up the membrane's free right strip, beside the
# MIM array and away from the leak OTA's n-well, from the membrane's own vmem line
# to the one-shot's vmem pin, with stubs across the channel to the leak OTA's out
# and inn and under the comparator to its inp. Between the rows the leak OTA's vdd
# strap stays 20 um from the trunk and a vss rail lies between them.
set rail 1.2
set left_zone 4.5
set bottom_channel 3.2
set channel 2.2
set gap 5.0
set trunk_width 0.4

load lif_neuron
set membrane_x $left_zone
put xmembrane membrane $membrane_x $bottom_channel

# the trunk sits 2.8 um inside the membrane's right edge, clear of the MIM plate
set membrane_right [expr {$membrane_x + [width membrane]}]
set trunk [expr {$membrane_right - 2.8}]

set leak_x [expr {$membrane_right + $channel}]
put xleak leak_ota $leak_x $bottom_channel
set bottom_top [expr {$bottom_channel + [height leak_ota]}]

# middle zone, from the bottom row up: leak vdd strap, vss rail, vmem stub to the comparator
set vdd_strap_y [expr {$bottom_top + 0.55}]
set vss_rail_y [expr {$vdd_strap_y + 1.4}]
set stub_y [expr {$vss_rail_y + $rail + 0.4}]
set top_row [expr {$stub_y + 0.9}]

set oneshot_x [expr {$trunk + $trunk_width / 2.0 - [width refractory_oneshot]}]
put xoneshot refractory_oneshot $oneshot_x $top_row
put xcomparator threshold_comparator $leak_x $top_row
set comparator_right [expr {$leak_x + [width threshold_comparator]}]
set bias_x [expr {$comparator_right + $gap}]
put xbias bias_mirror $bias_x $top_row

set right [expr {max($leak_x + [width leak_ota], $bias_x + [width bias_mirror])}]
set width [expr {$right + 2.8}]
set top [expr {max($top_row + [height bias_mirror], $top_row + [height refractory_oneshot])}]
set height [expr {$top + 0.8 + $rail}]

# every pin in the tile's um
foreach name [array names local] {
    lassign [split $name ,] block label
    lassign $local($name) x0 y0 x1 y1
    lassign $shift($block) dx dy
    set pin($block,$label) [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}
proc pin_x {block label} {global pin; lindex [centre $pin($block,$label)] 0}
proc pin_y {block label} {global pin; lindex [centre $pin($block,$label)] 1}

load lif_neuron

# Rails
# vss along the bottom and vdd along the top span the whole width, so tiles abut in
# a row. Inner straps keep 0.5 um from the side edges.
rect metal1 0 0 $width $rail
rect metal1 0 [expr {$height - $rail}] $width $height

# membrane vdd: down from its pin under the array's row, then up the left edge
set left_strap_x0 0.5
set left_strap_x1 1.7
lassign $pin(membrane,vdd) x0 y0 x1 y1
rect metal1 $x0 1.8 $x1 $y1
rect metal1 $left_strap_x0 1.8 $x1 2.4
rect metal1 $left_strap_x0 1.8 $left_strap_x1 $height
lassign $pin(membrane,vss) x0 y0 x1 y1
rect metal1 $x0 0 $x1 $y1
lassign $pin(leak_ota,vss) x0 y0 x1 y1
rect metal1 $x0 0 $x1 $y1

# leak vdd strap to the right edge, then up to the top rail
lassign $pin(leak_ota,vdd) x0 y0 x1 y1
rect metal1 $x0 $y0 $x1 [expr {$vdd_strap_y + 1.0}]
set right_strap_x0 [expr {$width - 2.0}]
set right_strap_x1 [expr {$width - 0.8}]
rect metal1 [expr {$x0 - 1.5}] $vdd_strap_y $right_strap_x1 [expr {$vdd_strap_y + 1.0}]
rect metal1 $right_strap_x0 $vdd_strap_y $right_strap_x1 $height

# middle vss rail, joined to the bottom rail on metal2 right of the leak OTA
set vss_strap_x [expr {$right_strap_x0 - 1.6}]
rect metal1 2.3 $vss_rail_y [expr {$right_strap_x0 - 0.7}] [expr {$vss_rail_y + $rail}]
rect metal2 [expr {$vss_strap_x - 0.3}] 0.3 [expr {$vss_strap_x + 0.3}] [expr {$vss_rail_y + 0.9}]
via $vss_strap_x 0.6 square
via $vss_strap_x [expr {$vss_rail_y + 0.6}] square

# top row vss down to the middle rail, vdd up to the top rail
foreach block {refractory_oneshot threshold_comparator bias_mirror} {
    lassign $pin($block,vss) x0 y0 x1 y1
    rect metal1 $x0 $vss_rail_y $x1 $y1
    lassign $pin($block,vdd) x0 y0 x1 y1
    rect metal1 $x0 $y0 $x1 $height
}

# vmem
lassign $pin(membrane,vmem) x0 y0 x1 y1
set trunk_x0 [expr {$trunk - $trunk_width / 2.0}]
set trunk_x1 [expr {$trunk + $trunk_width / 2.0}]
lassign $pin(refractory_oneshot,vmem) x0 y0 x1 y1
rect metal2 $trunk_x0 [lindex $pin(membrane,vmem) 1] $trunk_x1 $y1
foreach label {out inn} {
    lassign $pin(leak_ota,$label) x0 y0 x1 y1
    rect metal2 $trunk_x0 $y0 $x1 $y1
}
lassign $pin(threshold_comparator,inp) x0 y0 x1 y1
rect metal2 $trunk_x0 $stub_y $x1 [expr {$stub_y + 0.4}]
rect metal2 $x0 $stub_y $x1 $y1

# Bias currents
# Long runs go on metal4 tracks above the top row's short blocks and metal3
# verticals, with via stacks onto the pins.
proc stack {x y {direction v}} {
    via $x $y $direction
    via2 $x $y
}
proc down {x y_from y_to} {
    global height
    set y0 [expr {max(0.0, min($y_from, $y_to) - 0.2)}]
    set y1 [expr {min($height, max($y_from, $y_to) + 0.2)}]
    rect metal3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
}
proc track {y x_from x_to} {
    via3 $x_from $y
    via3 $x_to $y
    rect metal4 [expr {min($x_from, $x_to) - 0.3}] [expr {$y - 0.3}] [expr {max($x_from, $x_to) + 0.3}] [expr {$y + 0.3}]
}
# up or down from one point to a metal4 track, along it, and down or up to the other
proc route {from_x from_y y to_x to_y} {
    down $from_x $from_y $y
    track $y $from_x $to_x
    down $to_x $y $to_y
}
set track_y [expr {max($top_row + [height refractory_oneshot], $top_row + [height threshold_comparator]) + 2.0}]

# ileak: metal2 pin at the bias mirror's top edge to the leak OTA's ibias near its
# bottom edge, stacked on the pin between two of its trim lines
lassign $pin(bias_mirror,ileak) x0 y0 x1 y1
set from_x [pin_x bias_mirror ileak]
set from_y [expr {$y1 - 0.2}]
via2 $from_x $from_y
set to_x [pin_x leak_ota ibias]
set to_y [pin_y leak_ota ibias]
stack $to_x $to_y h
route $from_x $from_y [expr {$track_y + 6.0}] $to_x $to_y

# icomp: bias mirror's top edge to the comparator's ibias, stacked inside its bottom edge
lassign $pin(bias_mirror,icomp) x0 y0 x1 y1
set from_x [pin_x bias_mirror icomp]
via2 $from_x $from_y
set to_x [pin_x threshold_comparator ibias]
set to_y [expr {[lindex $pin(threshold_comparator,ibias) 1] + 1.5}]
stack $to_x $to_y
route $from_x $from_y [expr {$track_y + 4.5}] $to_x $to_y

# irefr and itest leave the bias mirror's left edge on metal1 into the gap
lassign $pin(bias_mirror,irefr) x0 y0 x1 y1
set from_x [expr {$x0 - 1.5}]
set from_y [pin_y bias_mirror irefr]
rect metal1 [expr {$x0 - 1.9}] $y0 $x1 $y1
stack $from_x $from_y h
set to_x [pin_x refractory_oneshot ibias]
set to_y [pin_y refractory_oneshot ibias]
stack $to_x $to_y h
route $from_x $from_y [expr {$track_y + 1.5}] $to_x $to_y

lassign $pin(bias_mirror,itest) x0 y0 x1 y1
set from_x [expr {$x0 - 2.8}]
set from_y [pin_y bias_mirror itest]
rect metal1 [expr {$x0 - 3.2}] $y0 $x1 $y1
stack $from_x $from_y h
set y [expr {$track_y + 3.0}]
set left_x 2.55
down $from_x $from_y $y
track $y $from_x $left_x
set bottom_y 2.0
down $left_x $y $bottom_y
lassign $pin(membrane,itest) x0 y0 x1 y1
set to_x [pin_x membrane itest]
rect metal3 [expr {$left_x - 0.25}] [expr {$bottom_y - 0.25}] [expr {$to_x + 0.25}] [expr {$bottom_y + 0.25}]
rect metal2 $x0 [expr {$bottom_y - 0.2}] $x1 $y1
via2 $to_x $bottom_y

# fire: comparator's out, stacked just past its right edge, to the one-shot's fire line
lassign $pin(threshold_comparator,out) x0 y0 x1 y1
set from_x [expr {$x1 + 0.6}]
set from_y [pin_y threshold_comparator out]
rect metal1 $x0 $y0 [expr {$from_x + 0.2}] $y1
stack $from_x $from_y h
set to_x [expr {[pin_x refractory_oneshot fire] - 1.35}]
set to_y [pin_y refractory_oneshot fire]
stack $to_x $to_y h
route $from_x $from_y $track_y $to_x $to_y

# Tile pins
# Signals leave on the top and bottom edges only, so that abutting tiles touch
# rails and nothing else. Pins are made in the schematic's port order.
set pin_depth 0.5
pin vdd metal1 0 [expr {$height - $rail}] $width $height
pin vss metal1 0 0 $width $rail

# iref: the bias mirror's left edge pin, up to the top edge
lassign $pin(bias_mirror,iref) x0 y0 x1 y1
set x [expr {$x0 + 0.6}]
set y [pin_y bias_mirror iref]
via2 $x $y
down $x $y $height
pin iref metal3 [expr {$x - 0.25}] [expr {$height - $pin_depth}] [expr {$x + 0.25}] $height

# iin: the membrane's left edge, down the left zone on metal2
lassign $pin(membrane,iin) x0 y0 x1 y1
set x 3.3
rect metal2 [expr {$x - 0.2}] $y0 $x1 $y1
rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y1
pin iin metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $pin_depth

# e_leak: the leak OTA's inp, stacked on its pin, down to the bottom edge
set x [pin_x leak_ota inp]
set y [pin_y leak_ota inp]
stack $x $y h
down $x $y 0
pin e_leak metal3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $pin_depth

# v_thr: the comparator's inn, stacked inside its left edge, up to the top edge
lassign $pin(threshold_comparator,inn) x0 y0 x1 y1
set x [expr {$x0 + 1.365}]
set y [pin_y threshold_comparator inn]
stack $x $y h
down $x $y $height
pin v_thr metal3 [expr {$x - 0.25}] [expr {$height - $pin_depth}] [expr {$x + 0.25}] $height

# v_reset: via2 onto the one-shot's own v_reset metal2, a jog left, then up clear of its vmem line
set y [expr {[lindex $pin(refractory_oneshot,v_reset) 1] - 2.1}]
set x [expr {[pin_x refractory_oneshot v_reset] - 1.57}]
via2 $x $y
set up_x [expr {$x - 1.8}]
rect metal3 [expr {$up_x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
down $up_x $y $height
pin v_reset metal3 [expr {$up_x - 0.25}] [expr {$height - $pin_depth}] [expr {$up_x + 0.25}] $height

# test_en: the membrane's right edge pin, down the channel to the bottom edge
lassign $pin(membrane,test_en) x0 y0 x1 y1
set x [expr {$x1 + 0.7}]
set y [pin_y membrane test_en]
rect metal1 $x0 $y0 [expr {$x + 0.2}] $y1
via $x $y h
rect metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
pin test_en metal2 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $pin_depth

# spike: stacked on the one-shot's spike line, up to the top edge
set x [expr {[pin_x refractory_oneshot spike] + 0.745}]
set y [expr {[pin_y refractory_oneshot spike] - 4.765}]
stack $x $y
down $x $y $height
pin spike metal3 [expr {$x - 0.25}] [expr {$height - $pin_depth}] [expr {$x + 0.25}] $height

# leak_trim: the leak OTA's metal3 pins straight down to the bottom edge
foreach bit {4 3 2 1 0} {
    lassign $pin(leak_ota,trim\[$bit\]) x0 y0 x1 y1
    rect metal3 $x0 0 $x1 $y1
    pin leak_trim\[$bit\] metal3 $x0 0 $x1 $pin_depth
}

select top cell
puts "tile [format %.2f $width] x [format %.2f $height] um"
gds write lif_neuron.gds
lef write lif_neuron.lef -hide
quit -noprompt
