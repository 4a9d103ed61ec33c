# bias_mirror: NMOS mirror and cascode rows, R1 and R2, PMOS mirror and cascode rows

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

# place_turned draws a cascode without gate contacts, turned so that its gate runs
# along x, with the lower left corner of its diffusion at (x, y). Its source and
# drain strips then lie along the bottom and top of the diffusion.
proc place_turned {name x y device args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args topc 0 botc 0
    if {[string match *pfet* $device]} {
        set dx 0.31
        set dy 0.18
    } else {
        set dx 0.13
        set dy 0
    }
    select cell $name
    rotate 90
    move to [expr {$x - $dx}]um [expr {$y - $dy}]um
    select clear
}

# li from a device strip (its li starting at x) to a tap line at y
proc strip_tie {x y0 y1} {
    rect locali $x [expr {min($y0, $y1)}] [expr {$x + 0.17}] [expr {max($y0, $y1)}]
}

# A dummy's gate contact on top is joined to its left strip in metal1 and both
# strips are tied by li to the tap line below, so LVS drops it.
proc dummy_ties {x diff_y0 diff_y1 gate_y1 tap_y} {
    rect metal1 [expr {$x + 0.03}] [expr {$diff_y1 - 0.3}] [expr {$x + 4.0}] $gate_y1
    strip_tie [expr {$x + 0.06}] [expr {$diff_y0 + 0.1}] $tap_y
    strip_tie [expr {$x + 4.35}] [expr {$diff_y0 + 0.1}] $tap_y
}

# poly contact up to a metal1 pad
proc poly_contact {x y} {
    rect poly [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# metal2 from (x, y0) to (x, y1), 0.26 wide
proc riser {x y0 y1} {
    rect metal2 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

# metal2 from (x0, y) to (x1, y), 0.26 tall
proc run {y x0 x1} {
    rect metal2 [expr {min($x0, $x1) - 0.13}] [expr {$y - 0.13}] [expr {max($x0, $x1) + 0.13}] [expr {$y + 0.13}]
}

# Floor plan
# Every mirror unit is one finger with its source on the left, so the fingers
# that are compared all carry current in the same direction. Each row has a
# dummy at both ends.
# NMOS mirror, left to right: dummy T1 T2 P R F T3 T4 dummy. R is the reference,
# P feeds the PMOS side, F is irefr and T1 to T4 are itest.
# PMOS mirror: dummy C1 D L C2 dummy. D is the diode, L ileak, C1 and C2 icomp.
# Each cascode is turned on its side over its own mirror unit, and every cascode
# gate of a row is one poly line.
set pitch 4.85
set column_x 1.2
proc column {k} {
    global pitch column_x
    expr {$column_x + $pitch * $k}
}

set width 47.15
set top 16.4
set ring_left 0.3
set ring_right 46.85
set pring_bottom 0.3
set pring_top 7.9
set nring_bottom 8.6
set nring_top 16.1

set mirror_y 0.75
set cascode_y 3.35
set resistor_x 1.0
set resistor_y 5.8
set pmirror_y 9.05
set pcascode_y 13.7

# NMOS mirror
set unit {sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 0 topc 1 botc 0}
set nmos_order {dummy_left t1 t2 p r f t3 t4 dummy_right}
foreach name $nmos_order k {0 1 2 3 4 5 6 7 8} {
    place xmirror_$name [column $k] $mirror_y {*}$unit
    set ncol($name) $k
}

# NMOS cascodes over units 1 to 7
set cascode {sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0}
foreach name [lrange $nmos_order 1 7] {
    place_turned xcascode_$name [expr {[column $ncol($name)] + 0.6}] $cascode_y {*}$cascode
}

# Resistors
# Two strips of 0.35 x 41 on their side: R1 below (iref left, ngate right),
# R2 above (pgate left, pcas right).
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 xres l 41 nx 2 guard 0
select cell xres
rotate 90
move to ${resistor_x}um ${resistor_y}um
select clear
set r1_y [expr {$resistor_y + 0.175}]
set r2_y [expr {$resistor_y + 0.83 + 0.175}]
set head_left [expr {$resistor_x + 1.0}]
set head_right [expr {$resistor_x + 44.0}]

# PMOS mirror
set punit {sky130_fd_pr__pfet_01v8_lvt w 4 l 4 nf 1 guard 0 topc 1 botc 0}
set pmos_order {dummy_left c1 d l c2 dummy_right}
foreach name $pmos_order k {0 1 2 3 4 5} {
    place xpmirror_$name [column $k] $pmirror_y {*}$punit
    set pcol($name) $k
}

# PMOS cascodes, 8 um wide with 0.5 um between them, in the order of their units.
# Each unit's drain rises straight into its cascode's source strip except C2's,
# which jogs right.
set pcascode {sky130_fd_pr__pfet_01v8_lvt w 8 l 1 nf 1 guard 0}
set pcascode_x [expr {[column 1] + 4.435 - 7.5}]
foreach name {c1 d l c2} k {0 1 2 3} {
    set span($name) [expr {$pcascode_x + 8.5 * $k}]
    place_turned xpcascode_$name $span($name) $pcascode_y {*}$pcascode
}

# Rings, tap lines and well
ring $ring_left $pring_bottom $ring_right $pring_top psc psd
ring $ring_left $nring_bottom $ring_right $nring_top nsc nsd
rect nwell [expr {$ring_left - 0.265}] [expr {$nring_bottom - 0.265}] [expr {$ring_right + 0.265}] [expr {$nring_top + 0.265}]

# vss rail on the bottom line, vdd rail on the top line, and the n-ring's bottom
# line strapped to vdd up both sides
rect metal1 0 0 $width 0.53
rect mcon 0.6 [expr {$pring_bottom - 0.085}] [expr {$width - 0.6}] [expr {$pring_bottom + 0.085}]
rect metal1 0 15.86 $width $top
rect mcon 0.6 [expr {$nring_top - 0.085}] [expr {$width - 0.6}] [expr {$nring_top + 0.085}]
rect metal1 [expr {$ring_left - 0.16}] [expr {$nring_bottom - 0.15}] [expr {$ring_right + 0.16}] [expr {$nring_bottom + 0.15}]
rect mcon 0.6 [expr {$nring_bottom - 0.085}] [expr {$width - 0.6}] [expr {$nring_bottom + 0.085}]
foreach x [list $ring_left $ring_right] {
    rect metal1 [expr {$x - 0.16}] [expr {$nring_bottom - 0.15}] [expr {$x + 0.16}] 15.86
    rect mcon [expr {$x - 0.085}] [expr {$nring_bottom + 0.4}] [expr {$x + 0.085}] [expr {$nring_top - 0.4}]
}

# Dummies and mirror sources to the tap lines
set mirror_top [expr {$mirror_y + 2}]
set pmirror_top [expr {$pmirror_y + 4}]
foreach k {0 8} {
    dummy_ties [column $k] $mirror_y $mirror_top [expr {$mirror_top + 0.39}] $pring_bottom
}
foreach k {0 5} {
    dummy_ties [column $k] $pmirror_y $pmirror_top [expr {$pmirror_top + 0.435}] $nring_bottom
}
foreach k {1 2 3 4 5 6 7} {
    strip_tie [expr {[column $k] + 0.06}] [expr {$mirror_y + 0.1}] $pring_bottom
}
foreach k {1 2 3 4} {
    strip_tie [expr {[column $k] + 0.06}] [expr {$pmirror_y + 0.1}] $nring_bottom
}

# ngate: the NMOS mirror gates joined along their contacts
set ngate_y [expr {$mirror_top + 0.275}]
rect metal1 [expr {[column 1] + 0.31}] [expr {$ngate_y - 0.115}] [expr {[column 7] + 4.27}] [expr {$ngate_y + 0.115}]
box [expr {[column 4] + 1.0}]um [expr {$ngate_y - 0.1}]um [expr {[column 4] + 1.5}]um [expr {$ngate_y + 0.1}]um
label ngate c metal1

# NMOS mirror drains up to their cascodes' source strips
set drain_via_y [expr {$mirror_y + 1.6}]
set source_y [expr {$cascode_y + 0.145}]
set cascode_drain_y [expr {$cascode_y + 1.435}]
foreach k {1 2 3 4 5 6 7} {
    set x [expr {[column $k] + 4.435}]
    via $x $drain_via_y
    via $x $source_y
    riser $x $drain_via_y $source_y
}

# iref: the NMOS cascode gates' poly line, from a contact at the left end
set iref_y [expr {$cascode_y + 0.79}]
set gate_left [expr {$head_left - 0.25}]
rect poly $gate_left [expr {$cascode_y + 0.29}] [expr {[column 7] + 4.73}] [expr {$cascode_y + 1.29}]
poly_contact $head_left $iref_y
via $head_left $iref_y square
via $head_left $r1_y h
riser $head_left $iref_y $r1_y

# itest: a metal2 bus over the NMOS mirror row, fed by the four T cascodes
set itest_y 1.35
set itest_x 0.85
foreach name {t1 t2 t3 t4} {
    set x [expr {[column $ncol($name)] + 2.0}]
    via $x $cascode_drain_y h
    riser $x $cascode_drain_y $itest_y
}
run $itest_y $itest_x [expr {[column $ncol(t4)] + 2.0}]
via $itest_x $itest_y h

# R's cascode drain down to ngate, and ngate out along the bottom to R1's right head
set x [expr {[column $ncol(r)] + 2.0}]
via $x $cascode_drain_y h
via $x $ngate_y h
riser $x $cascode_drain_y $ngate_y
set x [expr {[column 7] + 3.3}]
via $x $ngate_y h
riser $x $ngate_y $itest_y
run $itest_y $x $head_right
riser $head_right $itest_y $r1_y
via $head_right $r1_y h

# irefr: a metal1 line above the cascode drains, from F's drain to the left edge
set irefr_y 5.22
set f_x [expr {[column $ncol(f)] + 1.05}]
rect metal1 0 [expr {$irefr_y - 0.15}] [expr {$f_x + 1.0}] [expr {$irefr_y + 0.15}]
rect metal1 $f_x [expr {$cascode_drain_y - 0.115}] [expr {$f_x + 1.0}] [expr {$irefr_y + 0.15}]

# pcas from P's cascode drain, along R2 to its right head
set x [expr {[column $ncol(p)] + 2.0}]
via $x $cascode_drain_y h
riser $x $cascode_drain_y $r2_y
run $r2_y $x $head_right
via $head_right $r2_y h

# pgate: the PMOS mirror gates joined along their contacts
set pgate_y [expr {$pmirror_top + 0.32}]
rect metal1 [expr {[column 1] + 0.31}] [expr {$pgate_y - 0.115}] [expr {[column 4] + 4.27}] [expr {$pgate_y + 0.115}]
box [expr {[column 2] + 1.0}]um [expr {$pgate_y - 0.1}]um [expr {[column 2] + 1.5}]um [expr {$pgate_y + 0.1}]um
label pgate c metal1

# PMOS mirror drains up to their cascodes' source strips
set pdrain_via_y [expr {$pmirror_y + 3.5}]
set psource_y [expr {$pcascode_y + 0.145}]
set pcascode_drain_y [expr {$pcascode_y + 1.435}]
foreach name {c1 d l c2} {
    set x [expr {[column $pcol($name)] + 4.435}]
    via $x $pdrain_via_y
    if {$x < $span($name) + 0.2} {
        set x_to [expr {$span($name) + 0.4}]
        run $pdrain_via_y $x $x_to
        set x $x_to
    }
    riser $x $pdrain_via_y $psource_y
    via $x $psource_y
}

# D's cascode drain down to pgate, and pgate out to R2's left head
set x [expr {$span(d) + 1.0}]
via $x $pcascode_drain_y h
via $x $pgate_y h
riser $x $pcascode_drain_y $pgate_y
set x [expr {[column 1] + 0.6}]
via $x $pgate_y h
run $pgate_y $x $head_left
riser $head_left $pgate_y $r2_y
via $head_left $r2_y h

# pcas: the PMOS cascode gates' poly line, from a contact at the right end down to R2
set pcas_y [expr {$pcascode_y + 0.79}]
set pcas_x [expr {$span(c2) + 8.0 + 1.0}]
rect poly [expr {$span(c1) - 0.13}] [expr {$pcascode_y + 0.29}] [expr {$pcas_x + 0.2}] [expr {$pcascode_y + 1.29}]
poly_contact $pcas_x $pcas_y
via $pcas_x $pcas_y square
run $pcas_y $pcas_x $head_right
riser $head_right $pcas_y $r2_y
box [expr {$pcas_x + 1.0}]um [expr {$pcas_y - 0.1}]um [expr {$pcas_x + 1.5}]um [expr {$pcas_y + 0.1}]um
label pcas c metal2

# icomp: a metal1 line above the PMOS cascode drains, from C1 to C2
set icomp_y 15.56
set c1_x [expr {$span(c1) + 2.5}]
set c2_x [expr {$span(c2) + 4.4}]
rect metal1 $c1_x [expr {$icomp_y - 0.15}] [expr {$c2_x + 1.0}] [expr {$icomp_y + 0.15}]
foreach x [list $c1_x $c2_x] {
    rect metal1 $x [expr {$pcascode_drain_y - 0.115}] [expr {$x + 1.0}] [expr {$icomp_y + 0.15}]
}
# icomp and ileak leave at the old drawing's x, clear of the metal3 drop that the
# tile runs down through this block to the leak OTA's ibias (at x 6.8 here)
set icomp_x 16.765
via $icomp_x $icomp_y
riser $icomp_x $icomp_y $top

# ileak: L's cascode drain straight up
set ileak_x 26.435
via $ileak_x $pcascode_drain_y h
riser $ileak_x $pcascode_drain_y $top

# Pins
# iref, irefr and itest on the left edge, ileak and icomp on the top edge. vdd and
# vss are labelled on 2 um of their rails, because the tile draws its straps as
# wide as the label.
port_label vdd metal1 19.0 15.86 21.0 $top
port_label vss metal1 30.0 0 32.0 0.53
rect metal2 0 [expr {$iref_y - 0.15}] $head_left [expr {$iref_y + 0.15}]
port_label iref metal2 0 [expr {$iref_y - 0.15}] 0.5 [expr {$iref_y + 0.15}]
port_label ileak metal2 [expr {$ileak_x - 0.13}] [expr {$top - 0.3}] [expr {$ileak_x + 0.13}] $top
port_label icomp metal2 [expr {$icomp_x - 0.13}] [expr {$top - 0.3}] [expr {$icomp_x + 0.13}] $top
port_label irefr metal1 0 [expr {$irefr_y - 0.15}] 0.5 [expr {$irefr_y + 0.15}]
pin itest metal1 0 [expr {$itest_y - 0.13}] [expr {$itest_x + 0.16}] [expr {$itest_y + 0.13}]

select top cell
gds write bias_mirror.gds
quit -noprompt
