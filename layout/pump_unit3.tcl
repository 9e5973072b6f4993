# Writes the layout of pump_unit3: one Cockcroft-Walton doubler of the pump stack
# Coordinates are in um. The left rails, SW at the left edge and BASE under
# TOP line up with the neighbouring units, so the units can abut in a column.

load pump_unit3

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A via of minimum size centred on x y; the kit's procs add the metal around it
proc via {type x y} {
    set half [dict get {via1 0.13 via2 0.14 via3 0.16} $type]
    box [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    sky130::${type}_draw
}

# Places a kit device with its own origin on x y
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    move e [expr {$x + [lindex $bbox 0] * 0.005}]um
    move n [expr {$y + [lindex $bbox 1] * 0.005}]um
    select clear
}

# Every MOS has its guard ring, with metal on the bottom side, and its gate
# contact on top only, so the sources drop to the ring on metal1
set mos {viagb 100 botc 0}

# devices
device XD1 sky130_fd_pr__nfet_05v0_nvt 20 10 w 10 l 1 nf 6 {*}$mos
device XD2 sky130_fd_pr__nfet_05v0_nvt 29 10 w 10 l 1 nf 2 {*}$mos
device XM5 sky130_fd_pr__pfet_g5v0d10v5 35 10 w 1 l 2 nf 1 {*}$mos
device XM6 sky130_fd_pr__nfet_g5v0d10v5 40.5 10 w 0.5 l 0.5 nf 1 {*}$mos
device XS2 sky130_fd_pr__pfet_g5v0d10v5 45.5 10 w 1.5 l 0.5 nf 1 {*}$mos
device XCN sky130_fd_pr__nfet_g5v0d10v5 50.5 10 w 0.5 l 1 nf 1 {*}$mos
device XS1 sky130_fd_pr__nfet_g5v0d10v5 55.5 10 w 4 l 0.5 nf 1 {*}$mos
device XCL sky130_fd_pr__nfet_05v0_nvt 64 10 w 12 l 1.5 nf 2 {*}$mos
device XC1A sky130_fd_pr__cap_mim_m3_1 32 42 w 28 l 28
device XC1B sky130_fd_pr__cap_mim_m3_1 64 42 w 28 l 28
device XC2 sky130_fd_pr__cap_mim_m3_1 96 42 w 28 l 28

# substrate tap beside the C2 bottom
box 112.0um 29um 112.3um 55um
sky130::subconn_draw
sky130::mcon_draw vert
rect metal1 111.9 1 112.4 55

# rails
rect metal2 1 0 3 60
rect metal2 4 0 6 60
rect metal2 7 0 9 60
rect metal2 10 0 12 60

# VSS
rect metal1 1 1 112.4 2.5
via via1 2 1.75
foreach {x bottom} {20 4.2 29 4.2 40.5 8.9 50.5 8.9 55.5 7.2 64 3.2} {
    rect metal1 [expr {$x - 0.3}] 1 [expr {$x + 0.3}] $bottom
}
rect metal1 40.01 8.9 40.22 9.7
rect metal1 55.01 7.2 55.22 8.0
rect metal1 62.095 3.2 62.325 4.0
rect metal1 65.675 3.2 65.905 4.0
rect metal1 62.095 15.8 62.325 16.235
rect metal1 65.675 15.8 65.905 16.235
rect metal1 62.095 16.005 65.905 16.235

# VDD
rect metal1 5 15.005 23.705 15.235
via via1 5 15.12
foreach x {17.42 20 22.58} {
    rect metal1 [expr {$x - 0.115}] 14.8 [expr {$x + 0.115}] 15.1
}

# PH
rect metal3 7 56 79 59
via via2 8 58

# S1G
rect metal3 10.5 19.4 55.8 19.9
via via2 11 19.65
rect metal1 55.35 12.1 55.65 19.65
via via1 55.5 19.65
via via2 55.5 19.65

# SW
rect metal3 0 17.0 50.8 17.5
foreach {x top} {35 10.6 40.5 10.3 50.5 10.3} {
    rect metal1 [expr {$x - 0.15}] $top [expr {$x + 0.15}] 17.25
    via via1 $x 17.25
    via via2 $x 17.25
}

# A
rect metal3 19.5 20.6 60.8 21.1
foreach x {16.13 18.71 21.29 23.87} {
    via via1 $x 9.845
}
rect metal2 16.13 9.695 24.02 9.995
rect metal2 23.72 9.695 24.02 20.85
via via2 23.87 20.85
rect metal1 27.595 14.8 27.825 15.235
rect metal1 30.175 14.8 30.405 15.235
rect metal1 27.595 15.005 30.405 15.235
rect metal1 30.1 15.005 30.4 20.85
via via1 30.25 20.85
via via2 30.25 20.85
rect metal1 33.74 8.6 33.97 9.5
via via1 33.855 9.82
rect metal2 32.4 9.67 33.855 9.97
rect metal2 32.4 9.67 32.7 20.85
via via2 32.55 20.85
foreach x {26.5 60.5} {
    rect metal4 [expr {$x - 0.5}] 20.5 [expr {$x + 0.5}] 28.5
    via via3 $x 20.85
}

# G
rect metal3 37.3 18.2 45.8 18.7
via via1 36.145 9.82
rect metal2 36.145 9.67 37.6 9.97
rect metal2 37.3 9.67 37.6 18.45
via via2 37.45 18.45
via via1 40.895 9.845
rect metal2 40.895 9.695 42.2 9.995
rect metal2 41.9 9.695 42.2 18.45
via via2 42.05 18.45
rect metal1 45.35 10.85 45.65 18.45
via via1 45.5 18.45
via via2 45.5 18.45

# B
rect metal3 46.8 23.0 108 24.0
rect metal3 86 23.0 108 28.5
via via1 45.895 9.82
rect metal2 45.895 9.67 47.2 9.97
rect metal2 46.9 9.67 47.2 23.5
via via2 47.05 23.5
via via1 49.855 9.845
via via1 51.145 9.845
rect metal2 49.855 9.695 52.5 9.995
rect metal2 52.2 9.695 52.5 23.5
via via2 52.35 23.5
via via1 55.895 9.845
rect metal2 55.895 9.695 57.2 9.995
rect metal2 56.9 9.695 57.2 23.5
via via2 57.05 23.5
via via1 64 9.845
rect metal2 64 9.695 67.0 9.995
rect metal2 66.7 9.695 67.0 23.5
via via2 66.85 23.5

# TOP
rect metal3 28.85 21.8 84.8 22.3
via via1 29 9.845
rect metal2 28.85 9.845 29.15 22.05
via via2 29 22.05
rect metal4 84 21.7 85 28.5
via via3 84.5 22.05
rect metal4 94 55 98 60

# BASE
rect metal1 44.99 8.35 45.22 9.2
rect metal1 45.35 4.2 45.65 8.45
via via1 45.5 4.5
rect metal2 45.35 0.2 45.65 4.5
rect metal2 45.35 0.2 96.2 0.8
via via2 96 0.5
rect metal3 95.6 0.2 96.4 0.8
via via3 96 0.5
rect metal4 94 0 98 1.2

# ports, in the order of the subcircuit
foreach {name layer x0 y0 x1 y1} {
    VDD metal2 4 59 6 60
    VSS metal2 1 59 3 60
    PH metal2 7 59 9 60
    S1G metal2 10 59 12 60
    SW metal3 0 17.0 0.5 17.5
    BASE metal4 94 0 98 1.2
    TOP metal4 94 59 98 60
} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

gds write ../pump_unit3.gds
quit -noprompt
