# bias_mirror: NMOS cascode array and resistors in a p-tap ring, PMOS cascode mirror in an n-well ring

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
load bias_mirror -silent

# place puts a kit transistor with the lower left corner of its diffusion at (x, y).
# The PCell's box starts at the gate contacts (or the poly end without them) and,
# for a PFET, at its own n-well, so the offsets follow botc and the device type.
proc place {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    set options [dict merge {botc 1} $args]
    if {[string match *pfet* $device]} {
        set dx 0.18
        set dy [expr {[dict get $options botc] ? 0.5 : 0.31}]
    } else {
        set dx 0
        set dy [expr {[dict get $options botc] ? 0.44 : 0.13}]
    }
    select cell $name
    move to [expr {$x - $dx}]um [expr {$y - $dy}]um
    select clear
}

# li from a device strip (its li starting at x) to a tap line at y
proc strip_tie {x y0 y1} {
    rect locali $x [expr {min($y0, $y1)}] [expr {$x + 0.17}] [expr {max($y0, $y1)}]
}

# A dummy has its gate tied to its left strip and both strips tied by li to the tap
# line beside it, so every terminal is on the supply and LVS drops it.
proc dummy_ties {x diff_y0 diff_y1 gate_y0 gate_y1 width tap_y} {
    if {$gate_y0 < $diff_y0} {
        rect metal1 [expr {$x + 0.03}] $gate_y0 [expr {$x + $width - 0.58}] [expr {$diff_y0 + 0.3}]
    } else {
        rect metal1 [expr {$x + 0.03}] [expr {$diff_y1 - 0.3}] [expr {$x + $width - 0.58}] $gate_y1
    }
    set edge [expr {$tap_y > $diff_y1 ? $diff_y1 - 0.1 : $diff_y0 + 0.1}]
    strip_tie [expr {$x + 0.06}] $edge $tap_y
    strip_tie [expr {$x + $width - 0.23}] $edge $tap_y
}

# metal2 line with a via at each end
proc column {x y0 y1} {
    via $x $y0
    via $x $y1
    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# Floor plan
# Four unit columns, each a 2/4 mirror finger under its cascode: the mirror rows are
# two-finger devices sharing a source strip, with the cascode of each finger placed
# so that its source strip sits over the finger's drain strip.
# NMOS from the bottom: cascode row 2 (T F X T), mirror row 2, mirror row 1, cascode
# row 1 (T R P T). T is the four itest units, R the reference, P the PMOS feed, F irefr
# and X a dummy in the one spare place. PMOS: mirror (C D L C) over its cascodes, with
# C the two icomp units, D the diode and L ileak.
set gap 0.8
set dummy_left 9.95
set pair_a [expr {$dummy_left + 4.58 + $gap}]
set pair_b [expr {$pair_a + 8.87 + $gap}]
set dummy_right [expr {$pair_b + 8.87 + $gap}]
set cascode_left $pair_a
set cascode_inner_a [expr {$pair_a + 7.29}]
set cascode_inner_b $pair_b
set cascode_right [expr {$pair_b + 7.29}]
set cascode_dummy_left [expr {$pair_a - 1.0 - 1.58}]
set cascode_dummy_right [expr {$cascode_right + 1.58 + 1.0}]

set cascode2_y 4.4
set tap2_y 9.1
set mirror2_y 9.8
set mirror1_y 13.6
set tap1_y 16.3
set cascode1_y 17.0
set resistor_y 23.5
set pcascode_y 31.0
set ntap_y 39.7
set pmirror_y 40.4

# drain strips of the cascodes (the side away from the mirror's drain)
set drain(left) [expr {$cascode_left + 1.435}]
set drain(inner_a) [expr {$cascode_inner_a + 0.145}]
set drain(inner_b) [expr {$cascode_inner_b + 1.435}]
set drain(right) [expr {$cascode_right + 0.145}]

# NMOS mirror rows
set pair {sky130_fd_pr__nfet_01v8 w 2 l 4 nf 2 guard 0}
set single {sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 0}
place xmirror1_dummy_left $dummy_left $mirror1_y {*}$single topc 0
place xmirror1_a $pair_a $mirror1_y {*}$pair topc 0
place xmirror1_b $pair_b $mirror1_y {*}$pair topc 0
place xmirror1_dummy_right $dummy_right $mirror1_y {*}$single topc 0
place xmirror2_dummy_left $dummy_left $mirror2_y {*}$single botc 0
place xmirror2_a $pair_a $mirror2_y {*}$pair botc 0
place xmirror2_b $pair_b $mirror2_y {*}$pair botc 0
place xmirror2_dummy_right $dummy_right $mirror2_y {*}$single botc 0

# NMOS cascode rows
set cascode {sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0}
foreach {name x} [list dummy_left $cascode_dummy_left t_left $cascode_left r $cascode_inner_a \
        p $cascode_inner_b t_right $cascode_right dummy_right $cascode_dummy_right] {
    place xcascode1_$name $x $cascode1_y {*}$cascode botc 0
}
foreach {name x} [list dummy_left $cascode_dummy_left t_left $cascode_left f $cascode_inner_a \
        x $cascode_inner_b t_right $cascode_right dummy_right $cascode_dummy_right] {
    place xcascode2_$name $x $cascode2_y {*}$cascode topc 0
}

# Resistors
# Four strips of 0.35 x 41 on their side, from the bottom: dummy, R1, R2, dummy.
# Strip k is 0.83 k above resistor_y, with its heads at each end on metal1.
set resistor_x 2.0
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xres l 41 nx 4 guard 0
select cell xres
rotate 90
move to ${resistor_x}um ${resistor_y}um
select clear
proc head_y {k} {
    global resistor_y
    return [expr {$resistor_y + 0.83 * $k + 0.175}]
}

# PMOS rows
set ppair {sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 2 guard 0}
set psingle {sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 1 guard 0}
place xpmirror_dummy_left $dummy_left $pmirror_y {*}$psingle botc 0
place xpmirror_a $pair_a $pmirror_y {*}$ppair botc 0
place xpmirror_b $pair_b $pmirror_y {*}$ppair botc 0
place xpmirror_dummy_right $dummy_right $pmirror_y {*}$psingle botc 0
set pcascode {sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 1 guard 0}
foreach {name x} [list dummy_left $cascode_dummy_left c_left $cascode_left d $cascode_inner_a \
        l $cascode_inner_b c_right $cascode_right dummy_right $cascode_dummy_right] {
    place xpcascode_$name $x $pcascode_y {*}$pcascode topc 0
}

# Rings, tap lines and well
set ring_right 48.7
set ring_top 27.8
ring 0.5 0.5 $ring_right $ring_top psc psd
tap 0.5 $tap2_y $ring_right $tap2_y 0 psc psd
tap 0.5 $tap1_y $ring_right $tap1_y 0 psc psd
set nring_left 8.7
set nring_right 40.5
set nring_bottom 29.3
set nring_top 47.0
rect nwell [expr {$nring_left - 0.265}] [expr {$nring_bottom - 0.265}] [expr {$nring_right + 0.265}] [expr {$nring_top + 0.265}]
ring $nring_left $nring_bottom $nring_right $nring_top nsc nsd
tap $nring_left $ntap_y $nring_right $ntap_y 0 nsc nsd

# Dummies to vss and vdd
foreach x [list $dummy_left $dummy_right] {
    dummy_ties $x $mirror1_y [expr {$mirror1_y + 2}] [expr {$mirror1_y - 0.39}] [expr {$mirror1_y - 0.16}] 4.58 $tap1_y
    dummy_ties $x $mirror2_y [expr {$mirror2_y + 2}] [expr {$mirror2_y + 2.16}] [expr {$mirror2_y + 2.39}] 4.58 $tap2_y
    dummy_ties $x $pmirror_y [expr {$pmirror_y + 4}] [expr {$pmirror_y + 4.205}] [expr {$pmirror_y + 4.435}] 4.58 $ntap_y
}
foreach x [list $cascode_dummy_left $cascode_dummy_right] {
    dummy_ties $x $cascode1_y [expr {$cascode1_y + 4}] [expr {$cascode1_y + 4.16}] [expr {$cascode1_y + 4.39}] 1.58 $tap1_y
    dummy_ties $x $cascode2_y [expr {$cascode2_y + 4}] [expr {$cascode2_y - 0.39}] [expr {$cascode2_y - 0.16}] 1.58 $tap2_y
    dummy_ties $x $pcascode_y [expr {$pcascode_y + 8}] [expr {$pcascode_y - 0.435}] [expr {$pcascode_y - 0.205}] 1.58 $ntap_y
}
dummy_ties $cascode_inner_b $cascode2_y [expr {$cascode2_y + 4}] [expr {$cascode2_y - 0.39}] [expr {$cascode2_y - 0.16}] 1.58 $tap2_y
foreach k {0 3} {
    set y [expr {$resistor_y + 0.83 * $k}]
    rect locali 0.5 $y [expr {$resistor_x + 0.5}] [expr {$y + 0.35}]
    rect locali [expr {$resistor_x + 44.66}] $y $ring_right [expr {$y + 0.35}]
}

# X, the spare place of mirror row 2: its gate, drain and shared source on vss
rect metal1 [expr {$pair_b + 0.03}] [expr {$mirror2_y + 1.7}] [expr {$pair_b + 4.0}] [expr {$mirror2_y + 2.39}]
strip_tie [expr {$pair_b + 0.06}] [expr {$mirror2_y + 0.1}] $tap2_y

# Mirror sources to the tap lines
foreach x [list $pair_a $pair_b] {
    strip_tie [expr {$x + 4.35}] [expr {$mirror1_y + 1.9}] $tap1_y
    strip_tie [expr {$x + 4.35}] [expr {$mirror2_y + 0.1}] $tap2_y
    strip_tie [expr {$x + 4.35}] [expr {$pmirror_y + 0.1}] $ntap_y
}

# Mirror drains straight across the tap lines to the cascode sources
foreach x [list [expr {$pair_a + 0.03}] [expr {$pair_a + 8.61}] [expr {$pair_b + 0.03}] [expr {$pair_b + 8.61}]] {
    rect metal1 $x [expr {$mirror1_y + 1.9}] [expr {$x + 0.23}] [expr {$cascode1_y + 0.1}]
    rect metal1 $x [expr {$cascode2_y + 3.9}] [expr {$x + 0.23}] [expr {$mirror2_y + 0.1}]
    rect metal1 $x [expr {$pcascode_y + 7.9}] [expr {$x + 0.23}] [expr {$pmirror_y + 0.1}]
}

# ngate: both mirror rows' gates in the channel, out to the right for R1
# The stubs to row 2 skip X, whose gate is on vss.
set ngate_x 45.5
set ngate_y 12.7
rect metal1 [expr {$pair_a + 0.31}] [expr {$ngate_y - 0.15}] [expr {$pair_b + 8.56}] [expr {$mirror1_y - 0.16}]
foreach x0 [list [expr {$pair_a + 0.31}] [expr {$pair_a + 4.6}] [expr {$pair_b + 4.6}]] {
    rect metal1 $x0 [expr {$mirror2_y + 2.16}] [expr {$x0 + 3.96}] $ngate_y
}
rect metal1 [expr {$pair_b + 8.56}] [expr {$ngate_y - 0.15}] [expr {$ngate_x + 0.13}] [expr {$ngate_y + 0.15}]
box [expr {$pair_a + 1.0}]um [expr {$ngate_y - 0.1}]um [expr {$pair_a + 1.5}]um [expr {$ngate_y + 0.1}]um
label ngate c metal1

# iref: cascode gates of both rows, out to the left for R1
set iref_x 2.5
set iref1_y [expr {$cascode1_y + 4.9}]
set iref2_y 3.3
rect metal1 [expr {$cascode_left + 0.31}] [expr {$cascode1_y + 4.16}] [expr {$cascode_right + 1.27}] [expr {$iref1_y + 0.15}]
rect metal1 [expr {$iref_x - 0.13}] [expr {$iref1_y - 0.15}] [expr {$cascode_left + 0.31}] [expr {$iref1_y + 0.15}]
rect metal1 [expr {$iref_x - 0.13}] [expr {$iref2_y - 0.15}] [expr {$cascode_right + 1.27}] [expr {$iref2_y + 0.15}]
foreach x [list $cascode_left $cascode_inner_a $cascode_right] {
    rect metal1 [expr {$x + 0.31}] $iref2_y [expr {$x + 1.27}] [expr {$cascode2_y - 0.16}]
}

# pcas: PMOS cascode gates, out to the left for R2
set pcas_x 3.7
set pcas_y 30.1
rect metal1 [expr {$cascode_left + 0.31}] [expr {$pcas_y - 0.15}] [expr {$cascode_right + 1.27}] [expr {$pcascode_y - 0.205}]
rect metal1 [expr {$pcas_x - 0.13}] [expr {$pcas_y - 0.15}] [expr {$cascode_left + 0.31}] [expr {$pcas_y + 0.15}]
box [expr {$pair_a + 1.0}]um [expr {$pcas_y - 0.1}]um [expr {$pair_a + 1.5}]um [expr {$pcas_y + 0.1}]um
label pcas c metal1

# pgate: PMOS mirror gates, out to the right for R2
set pgate_x 46.7
set pgate_y 45.35
rect metal1 [expr {$pair_a + 0.31}] [expr {$pmirror_y + 4.205}] [expr {$pair_b + 8.56}] [expr {$pgate_y + 0.15}]
rect metal1 [expr {$pair_b + 8.56}] [expr {$pgate_y - 0.15}] [expr {$pgate_x + 0.13}] [expr {$pgate_y + 0.15}]
box [expr {$pair_a + 1.0}]um [expr {$pgate_y - 0.1}]um [expr {$pair_a + 1.5}]um [expr {$pgate_y + 0.1}]um
label pgate c metal1

# Resistor heads: R1 between iref and ngate, R2 between pcas and pgate
column $iref_x [head_y 1] $iref1_y
column $iref_x $iref1_y $iref2_y
column $pcas_x [head_y 2] $pcas_y
column $ngate_x [head_y 1] $ngate_y
column $pgate_x [head_y 2] $pgate_y

# Cascode drains
# The T columns join both rows' itest drains and run on to the itest bus. R drops
# to the ngate band, F to the irefr bus, and P rises to the PMOS cascode gates.
set row1_via [expr {$cascode1_y + 2}]
set row2_via [expr {$cascode2_y + 2}]
set prow_via [expr {$pcascode_y + 4}]
set itest_y 2.3
set irefr_y 1.5
set icomp_y 46.15
set top_edge 47.6
foreach x [list $drain(left) $drain(right)] {
    column $x $row1_via $row2_via
    column $x $row2_via $itest_y
}
column $drain(inner_a) $row1_via [expr {$ngate_y + 0.3}]
column $drain(inner_a) $row2_via $irefr_y
column $drain(inner_b) $row1_via $pcas_y
rect metal1 0 [expr {$itest_y - 0.15}] [expr {$drain(right) + 0.13}] [expr {$itest_y + 0.15}]
rect metal1 0 [expr {$irefr_y - 0.15}] [expr {$drain(inner_a) + 0.13}] [expr {$irefr_y + 0.15}]

# PMOS cascode drains: D to the mirror gates, C to the icomp bus, L straight out
column $drain(inner_a) $prow_via $pgate_y
column $drain(left) $prow_via $icomp_y
column $drain(right) $prow_via $icomp_y
via $drain(inner_b) $prow_via
rect metal1 [expr {$drain(left) - 0.13}] [expr {$icomp_y - 0.15}] [expr {$drain(right) + 0.13}] [expr {$icomp_y + 0.15}]
foreach x [list $drain(left) $drain(inner_b)] {
    rect metal2 [expr {$x - 0.13}] $prow_via [expr {$x + 0.13}] $top_edge
}

# Pins
pin vdd metal1 19.0 [expr {$nring_top - 0.145}] 21.0 [expr {$nring_top + 0.145}]
rect mcon 19.06 [expr {$nring_top - 0.085}] 20.94 [expr {$nring_top + 0.085}]
pin vss metal1 30.0 0.355 32.0 0.645
rect mcon 30.06 0.415 31.94 0.585
pin iref metal2 0 14.0 [expr {$iref_x + 0.13}] 14.3
port_label ileak metal2 [expr {$drain(inner_b) - 0.13}] [expr {$top_edge - 0.3}] [expr {$drain(inner_b) + 0.13}] $top_edge
port_label icomp metal2 [expr {$drain(left) - 0.13}] [expr {$top_edge - 0.3}] [expr {$drain(left) + 0.13}] $top_edge
port_label irefr metal1 0 [expr {$irefr_y - 0.15}] 0.4 [expr {$irefr_y + 0.15}]
port_label itest metal1 0 [expr {$itest_y - 0.15}] 0.4 [expr {$itest_y + 0.15}]

select top cell
gds write bias_mirror.gds
quit -noprompt
