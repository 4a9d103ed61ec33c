# Drawing helpers sourced by every layout script: rectangles, vias, tap rings and pins.
# Sizes are in um.

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# wires along x at y, or along y at x, reaching half their width past both ends
proc hwire {layer x0 x1 y {half 0.14}} {
    rect $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y0 y1 {half 0.14}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}

# via1 with its metal stretched along the wire: v (vertical), h, or square pads of 0.33
proc via {x y {direction v}} {
    switch -- $direction {
        v {set dx 0.13; set dy 0.16}
        h {set dx 0.16; set dy 0.13}
        square {set dx 0.165; set dy 0.165}
        default {error "via direction must be v, h or square, not $direction"}
    }
    rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect metal2 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# via2 and via3 as Magic draws their cuts, 0.28 and 0.32 square; a smaller cut
# writes nothing to GDS
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect metal4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one side of a tap ring on li, from (a, b) to (c, d) along its centre line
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

# tap ring on li along the rectangle's centre line, drawn as the kit's guard ring
proc ring {x0 y0 x1 y1 contact diffusion} {
    foreach {a b c d vertical} [list $x0 $y0 $x1 $y0 0  $x0 $y1 $x1 $y1 0  $x0 $y0 $x0 $y1 1  $x1 $y0 $x1 $y1 1] {
        tap $a $b $c $d $vertical $contact $diffusion
    }
}

# label an existing piece of metal as a port of the top cell
proc port_label {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# paint a patch and make it a port
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    port_label $name $layer $x0 $y0 $x1 $y1
}
