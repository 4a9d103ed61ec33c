# leak_ota: pair, resistors and tail in a p-tap ring, PMOS load in an n-well ring

drc off
snap internal
load leak_ota -silent

# Helpers
# place puts a kit device with the origin of its own cell at (x, y); the PCell is drawn
# about its origin, and origin_x/origin_y give the corner of its paint from there
proc place {name device x y origin_x origin_y args} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    move to [expr {$x + $origin_x}]um [expr {$y + $origin_y}]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# li to metal2 on a drain strip of the load
proc drain {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.2}] [expr {$x + 0.085}] [expr {$y + 0.2}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    via $x $y
}

# via1 with its metal stretched along the wire, v (vertical) or h
proc via {x y {direction v}} {
    if {$direction eq "v"} {set dx 0.13; set dy 0.16} else {set dx 0.16; set dy 0.13}
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# tap ring on li along the rectangle's centre line, drawn as the kit's guard ring
proc ring {x0 y0 x1 y1 contact diffusion} {
    foreach {a b c d vertical} [list $x0 $y0 $x1 $y0 0  $x0 $y1 $x1 $y1 0  $x0 $y0 $x0 $y1 1  $x1 $y0 $x1 $y1 1] {
        tap $a $b $c $d $vertical $contact $diffusion
    }
}

proc tap {a b c d vertical contact diffusion} {
    set h 0.085
    rect locali [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    rect $diffusion [expr {$a - $h}] [expr {$b - $h}] [expr {$c + $h}] [expr {$d + $h}]
    if {$vertical} {
        rect $contact [expr {$a - $h}] [expr {$b + 0.3}] [expr {$c + $h}] [expr {$d - 0.3}]
    } else {
        rect $contact [expr {$a + 0.3}] [expr {$b - $h}] [expr {$c - 0.3}] [expr {$d + $h}]
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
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

# Degeneration resistors
# Six strips of 0.69 x 45 on their side, from the bottom: dummy, R1, R3, R4, R2, dummy,
# so each side's centroid is the middle strip gap. Strip k is centred at 1.845 + 1.17 k.
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xres l 45 nx 6 guard 0
select cell xres
rotate 90
move to 1.5um 1.5um
select clear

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

# Bias diode and tail
place xm6 sky130_fd_pr__nfet_01v8 41.9 $row2 -2.29 -1.285 w 2 l 4 nf 1 guard 0 botc 0
place xm5 sky130_fd_pr__nfet_01v8 46.9 $row2 -2.29 -1.285 w 2 l 4 nf 1 guard 0 botc 0

# PMOS load
# Sixteen fingers of w 10 l 2 in one diffusion. The even strips are vdd, the odd ones
# drains, each shared by two fingers: mirror, out, out, mirror, mirror, out, out, mirror
# from the left, so M3 and M4 share one centroid. Every strip is left on li and each
# drain gets one contact at its foot, because full-length metal1 strips beside the
# mirror's gates added several fF from vmem to the mirror, which follows the rail.
set load_y 28.4
place xload sky130_fd_pr__pfet_01v8 $centre $load_y -18.645 -5.32 w 10 l 2 nf 16 guard 0 topc 0 viadrn 0 viasrc 0

# Rings and well
ring 0.5 0.5 51.6 20.9 psc psd
tap 38.9 10.3 38.9 20.9 1 psc psd
rect nwell 0.235 21.635 39.165 34.765
ring 0.5 21.9 38.9 34.5 nsc nsd

# vss ties: dummies (gate, drain, source) and resistor dummies
foreach x [list $dummy_left $dummy_right] {
    rect metal1 [expr {$x - 2.26}] 15.55 [expr {$x + 2.26}] 16.3
    rect metal1 [expr {$x - 2.26}] 13.2 [expr {$x + 2.26}] 13.95
}
rect locali 0.5 17.4 1.54 17.6
rect locali 0.5 11.9 1.54 12.1
rect locali 37.7 17.4 38.9 17.6
rect locali 37.7 11.9 38.9 12.1
foreach y {1.845 7.695} {
    rect locali 0.5 [expr {$y - 0.1}] 1.7 [expr {$y + 0.1}]
    rect locali 50.5 [expr {$y - 0.1}] 51.6 [expr {$y + 0.1}]
}

# vss ties: tail and bias sources
rect locali 38.9 11.9 39.84 12.1
rect locali 48.96 11.9 51.6 12.1

# vdd ties: load sources up to the ring
for {set k -8} {$k <= 8} {incr k 2} {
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
pin inn metal1 11.5 14.25 12.5 14.55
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
rect metal2 6.52 8.86 49.23 9.14
rect metal2 12.6 9.56 50.23 9.84

# Resistor heads on the right: source_p to R1, source_n to R3, R4 and R2 joined as tail
via 49.1 3.015
rect metal2 48.97 3.015 49.23 9.14
via 50.1 4.185
rect metal2 49.97 4.185 50.23 9.84
rect metal1 48.525 5.06 50.63 6.82

# Resistor heads on the left: middle_p joins R1 and R2, middle_n R3 and R4
via 2.4 3.015
via 2.4 6.525
rect metal2 2.27 3.015 2.53 6.525
rect metal1 1.53 3.89 3.635 5.65

# Inner nets keep their schematic names in the extracted netlist
box 2.27um 4.5um 2.53um 5.0um
label middle_p c metal2
box 1.6um 4.6um 1.9um 4.9um
label middle_n c metal1

# tail: M5 drain down to the R4 and R2 heads
rect metal1 44.605 6.3 44.905 10.9
rect metal1 44.605 6.3 48.6 6.6

# ibias: M6 diode and both gates
rect metal1 39.92 13.005 48.88 13.45
rect metal1 43.93 12.8 44.16 13.1
pin ibias metal1 41.0 13.005 42.0 13.45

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

# out: row 2 B drains up the outer lanes to a track over row 1
foreach {strip lane} {8.455 7.5  30.785 31.74} {
    via $strip 12.0 h
    rect metal2 [expr {min($strip, $lane)}] 11.87 [expr {max($strip, $lane)}] 12.13
    rect metal2 [expr {$lane - 0.14}] 12.0 [expr {$lane + 0.14}] 20.14
}
via $centre 18.9
rect metal2 19.49 18.9 19.75 20.14
rect metal2 7.36 19.86 31.88 20.14

# out: each load drain straight down across both rings to the track
# out is vmem. It stays on metal2, with no vdd metal beside or over it, and crosses
# the rings' li only on its way out of the well.
foreach k {-5 -3 3 5} {
    set x [expr {$centre + 2.29 * $k}]
    drain $x [expr {$load_y - 4.5}]
    rect metal2 [expr {$x - 0.13}] 19.86 [expr {$x + 0.13}] [expr {$load_y - 4.5}]
}
pin out metal2 24.0 19.86 25.0 20.14

# Supply pins on the rings
pin vdd metal1 18.5 34.355 20.7 34.645
rect mcon 18.56 34.415 20.64 34.585
pin vss metal1 24.0 0.355 26.2 0.645
rect mcon 24.06 0.415 26.14 0.585

gds write leak_ota.gds
quit -noprompt
