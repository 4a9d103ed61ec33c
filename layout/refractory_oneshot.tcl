# refractory_oneshot: MIM timer, trip detector, spike driver and reset gate

drc off
load refractory_oneshot -silent
source [file join [file dirname [info script]] draw.tcl]

proc device {name x y type args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
}

proc m2_vertical {x y0 y1} {
    rect m2 [expr {$x - 0.165}] $y0 [expr {$x + 0.165}] $y1
}

# Floorplan
# A PMOS row (top) and an NMOS row (bottom) face a channel of metal1 tracks.
# Gate pads face the channel, and drains leave on the far side of each guard
# ring and come back in metal2 lanes between the rings. ramp and trip are slow
# high-impedance nodes, so their drains drop straight to the channel through
# vias on the diffusion strips and stay short.
set nmos_y 2.4
set pmos_y 10.7
set nmos_via 5.265
set pmos_via 10.165
set nmos_jog 1.6
set track(ramp) 5.965
set track(trip) 6.665
set track(spike) 7.365
set track(fire) 8.065
set track(hold_n) 8.765
set track(fire_n) 9.465

# Timing capacitor
# Flipped so that its bottom-plate metal4 strip faces away from the devices.
box 0um 2um 0um 2um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1 w 9.63 l 9.63
select cell xc1
sideways
select clear

# ramp from the top plate down to the metal1 track
rect m4 11.0 5.715 14.0 6.215
rect m3 13.3 5.715 14.4 6.215
rect via3 13.4 5.805 13.72 6.125
rect m2 13.95 5.775 14.865 6.155
rect via2 14.0 5.825 14.28 6.105
via 14.7 $track(ramp) square

# bottom plate to vss
rect m3 10.0 0.1 11.0 2.2
rect m2 10.0 0.26 11.4 0.64
rect via2 10.36 0.31 10.64 0.59
rect via1 11.0 0.32 11.26 0.58

# Rails
rect m1 0 0 44.2 0.8
rect m1 12.4 16.6 46.7 17.4

# PMOS row
# The ramp mirror is unit fingers of 2/2: XM1 two with ibias on the shared
# middle strip, XM2 one, so its ratio does not rest on a model bin edge.
device xm2 12.7 $pmos_y pfet_01v8_lvt w 2 l 2 nf 1 topc 0 botc 1 guard 1 viagl 100
device xm1 17.43 $pmos_y pfet_01v8_lvt w 2 l 2 nf 2 topc 0 botc 1 guard 1 viagl 100
device xm3 24.46 $pmos_y pfet_01v8_lvt w 0.5 l 2 nf 1 topc 0 botc 1 guard 1 viagl 100
device xm8 29.19 $pmos_y pfet_01v8 w 0.84 l 0.15 nf 1 topc 0 botc 1 guard 1 viagr 100
device xm9 32.07 $pmos_y pfet_01v8 w 0.84 l 0.15 nf 1 topc 0 botc 1 guard 1 viagl 100
device xm11 34.95 $pmos_y pfet_01v8 w 2 l 0.15 nf 1 topc 0 botc 1 guard 1 viagl 100
device xm6 37.83 $pmos_y pfet_01v8 w 0.84 l 0.15 nf 1 topc 0 botc 1 guard 1 viagl 100
rect nwell 12.435 10.435 39.675 16.275

# ring ties up to vdd (xm8 from its right side, clear of the trip jog)
foreach {x ring_top} {12.7 3.395 17.43 3.395 24.46 1.895 30.77 2.235 32.07 2.235 34.95 3.395 37.83 2.235} {
    rect m1 [expr {$x - 0.115}] [expr {$pmos_y + $ring_top - 0.3}] [expr {$x + 0.115}] 16.8
}

# sources to the ring top in li
foreach {x strip_top ring_top} {13.185 2.855 3.395 17.915 2.855 3.395 22.495 2.855 3.395 24.945 1.355 1.895
        30.115 1.695 2.235 32.555 1.695 2.235 35.435 2.855 3.395 38.315 1.695 2.235} {
    rect li $x [expr {$pmos_y + $strip_top - 0.05}] [expr {$x + 0.17}] [expr {$pmos_y + $ring_top}]
}

# drains up over the ring, across to a lane, then down in metal2
proc pmos_drain {strip ring_top jog lane net} {
    global pmos_y track
    rect m1 $strip [expr {$pmos_y + $ring_top - 0.6}] [expr {$strip + 0.23}] [expr {$jog + 0.165}]
    rect m1 [expr {min($strip, $lane - 0.165)}] [expr {$jog - 0.165}] \
        [expr {max($strip + 0.23, $lane + 0.165)}] [expr {$jog + 0.165}]
    via $lane $jog square
    m2_vertical $lane [expr {$track($net) - 0.165}] [expr {$jog + 0.165}]
    via $lane $track($net) square
}
pmos_drain 32.965 2.235 13.385 34.25 hold_n
pmos_drain 35.845 3.395 14.545 37.13 spike
pmos_drain 38.725 2.235 13.385 40.01 fire_n

# bias diode, and ibias along the via row to the mirror gates
rect m1 19.93 [expr {$pmos_y + 0.4}] 20.6 [expr {$pmos_y + 0.9}]
foreach x {13.7 18.7 25.5} {
    rect m1 $x 10.0 [expr {$x + 0.33}] [expr {$pmos_y + 0.63}]
}
rect m1 13.7 10.0 25.83 10.33

# gates down to the via row above the channel
foreach {x net} {32.07 trip 34.95 hold_n 37.83 fire} {
    set gate [expr {$x + 0.79}]
    rect m1 [expr {$x + 0.645}] [expr {$pmos_via}] [expr {$x + 0.935}] [expr {$pmos_y + 0.63}]
    via $gate $pmos_via square
    m2_vertical $gate [expr {$track($net) - 0.165}] [expr {$pmos_via + 0.165}]
    via $gate $track($net) square
}

# NMOS row
device xm4 16.85 $nmos_y nfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0 guard 1 viagl 100
device xm5 20.63 $nmos_y nfet_01v8 w 1 l 4 nf 1 topc 1 botc 0 guard 1 viagl 100
device xm10 32.07 $nmos_y nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0 guard 1 viagl 100
device xm12 34.95 $nmos_y nfet_01v8 w 1 l 0.15 nf 1 topc 1 botc 0 guard 1 viagl 100
device xm7 37.83 $nmos_y nfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0 guard 1 viagl 100

# ring ties down to vss, sources to the ring bottom in li
foreach x {16.85 20.63 32.07 34.95 37.83} {
    rect m1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] [expr {$nmos_y + 0.2}]
    rect li [expr {$x + 0.485}] [expr {$nmos_y - 0.085}] [expr {$x + 0.655}] [expr {$nmos_y + 0.5}]
}

# drains down under the ring, across to a lane, then up in metal2
proc nmos_drain {strip lane net} {
    global nmos_y nmos_jog track
    rect m1 $strip [expr {$nmos_jog - 0.165}] [expr {$strip + 0.23}] [expr {$nmos_y + 0.6}]
    rect m1 $strip [expr {$nmos_jog - 0.165}] [expr {$lane + 0.165}] [expr {$nmos_jog + 0.165}]
    via $lane $nmos_jog square
    m2_vertical $lane [expr {$nmos_jog - 0.165}] [expr {$track($net) + 0.165}]
    via $lane $track($net) square
}
nmos_drain 32.965 34.25 hold_n
nmos_drain 35.845 37.13 spike
nmos_drain 38.725 40.01 fire_n

# gates up to the via row below the channel
foreach {gate pad_bottom net} {21.6 1.635 ramp 32.86 1.055 trip 35.74 1.635 hold_n 38.62 1.055 fire} {
    rect m1 [expr {$gate - 0.145}] [expr {$nmos_y + $pad_bottom}] [expr {$gate + 0.145}] $nmos_via
    via $gate $nmos_via square
    m2_vertical $gate [expr {$nmos_via - 0.165}] [expr {$track($net) + 0.165}]
    via $gate $track($net) square
}

# ramp and trip drains
proc strip_via {x0 y} {
    rect m1 $x0 [expr {$y - 0.165}] [expr {$x0 + 0.33}] [expr {$y + 0.165}]
    via [expr {$x0 + 0.165}] $y square
}
strip_via 15.445 12.0
strip_via 17.745 3.375
m2_vertical 17.91 3.21 10.065
rect m2 15.445 9.735 18.075 10.065
m2_vertical 15.61 9.735 12.165
via 17.91 $track(ramp) square
strip_via 27.205 11.785
m2_vertical 27.37 [expr {$track(trip) - 0.165}] 11.95
via 27.37 $track(trip) square
strip_via 29.545 11.955
m2_vertical 29.71 [expr {$track(trip) - 0.165}] 12.12
via 29.71 $track(trip) square
strip_via 25.375 3.375
m2_vertical 25.54 3.21 [expr {$track(trip) + 0.165}]
via 25.54 $track(trip) square

# xm4 and xm8 gates step aside from those drains
rect m1 17.495 [expr {$nmos_y + 1.635}] 17.785 5.43
rect m1 16.835 5.1 17.785 5.43
via 17.0 $nmos_via square
m2_vertical 17.0 [expr {$nmos_via - 0.165}] [expr {$track(fire) + 0.165}]
via 17.0 $track(fire) square
rect m1 29.835 10.0 30.125 [expr {$pmos_y + 0.63}]
rect m1 29.835 10.0 30.965 10.33
via 30.8 $pmos_via square
m2_vertical 30.8 [expr {$track(fire_n) - 0.165}] [expr {$pmos_via + 0.165}]
via 30.8 $track(fire_n) square

# Channel tracks
rect m1 14.4 5.8 21.765 6.13
rect m1 25.375 6.5 33.025 6.83
rect m1 36.965 7.2 41.34 7.53
rect m1 16.835 7.9 38.785 8.23
rect m1 34.085 8.6 40.765 8.93
rect m1 30.635 9.3 40.175 9.63

# Reset gate
# The hold NMOS is two fingers with vmem on the one shared inner diffusion.
# vmem leaves it through a via on that strip and runs on metal2 alone to the
# PMOS drain; the PMOS well tie is taken from its far corner.
device xm13 41.8 $nmos_y nfet_01v8_lvt w 8 l 0.15 nf 2 guard 1 viagr 100
device xm14 45.0 10.015 pfet_01v8 w 0.42 l 0.15 nf 1 topc 1 botc 0 guard 1

# vmem, out to the right edge on metal2 over the hold PMOS's ring
rect m1 42.685 10.535 43.015 10.865
rect m1 45.845 10.49 46.175 10.91
rect m2 42.685 10.535 46.9 10.865
rect via1 42.72 10.57 42.98 10.83
rect via1 45.88 10.57 46.14 10.83

# v_reset
rect m1 42.205 3.735 42.535 4.065
rect m1 43.165 3.735 43.495 4.065
rect m2 42.205 3.735 45.735 4.065
rect via1 42.24 3.77 42.5 4.03
rect via1 43.2 3.77 43.46 4.03
via 45.57 3.9 square
rect m1 45.455 3.9 45.685 10.6

# spike around the left of the hold NMOS to both gate pads
rect m1 42.465 1.5 42.755 2.9
rect m1 42.945 11.4 43.235 12.6
rect m1 41.05 1.5 42.755 1.8
rect m1 41.05 12.3 43.235 12.6
rect m1 41.05 1.5 41.34 12.6

# hold_n over the top to the PMOS gate
via 40.6 $track(hold_n) square
m2_vertical 40.6 $track(hold_n) 13.23
rect m2 40.435 12.9 45.955 13.23
rect m1 45.645 11.2 45.935 12.43
via 45.79 12.265 square
m2_vertical 45.79 12.265 13.23

# ties: hold NMOS ring to vss, hold PMOS ring to vdd
rect m1 43.785 0.5 44.015 2.6
rect mcon 46.35 11.66 46.52 11.83
rect m1 46.29 11.6 46.58 16.8

# Pins
port_label vdd metal1 30.0 16.8 31.0 17.2
port_label vss metal1 30.0 0.2 31.0 0.6
port_label ibias metal1 23.0 10.05 23.5 10.28
port_label fire metal1 23.0 7.95 23.5 8.18
port_label vmem metal2 46.6 10.535 46.9 10.865
port_label v_reset metal1 45.47 6.0 45.67 6.5
port_label spike metal1 40.3 7.25 40.6 7.48

select top cell
gds write refractory_oneshot.gds
quit -noprompt
