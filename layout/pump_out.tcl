# Writes the layout of pump_out: output switch on its switched well, well clamp and level shifter
load pump_out -force
snap internal

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Each device is drawn by the kit's generator with its own guard ring, and
# its well or substrate margin starts at x. The generator puts the corner of
# the ring's centre line at the box and centres the device on the cell
# origin. Returns the right edge of the margin.
proc device {name type w l nf x} {
    global devices
    set margin [expr {$type eq "pfet_g5v0d10v5" ? 0.475 : 0.325}]
    box [um [expr {$x + $margin}]] [um $margin] [um [expr {$x + $margin}]] [um $margin]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf topc 1 botc 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set devices($name) [dict create type $type w $w l $l nf $nf margin $margin \
        x1 [expr {$x1 / 200.0}] y1 [expr {$y1 / 200.0}] x2 [expr {$x2 / 200.0}] y2 [expr {$y2 / 200.0}]]
    return [expr {$x2 / 200.0}]
}

# placement
set x [device xmwn nfet_05v0_nvt 12 0.9 1 0]
set well_left [expr {$x + 2.0}]
set x [device xmw1 pfet_g5v0d10v5 8 0.5 2 $well_left]
set x [device xmw2 pfet_g5v0d10v5 2 0.5 1 [expr {$x - 0.15}]]
set x [device xmo pfet_g5v0d10v5 6 0.5 2 [expr {$x - 0.15}]]
set x [device xmw3 pfet_g5v0d10v5 0.42 1 1 [expr {$x - 0.15}]]
set x [device xmw4 pfet_g5v0d10v5 1 1 1 [expr {$x - 0.15}]]
set well_right $x
set x [device xmp1 pfet_g5v0d10v5 1 1 1 [expr {$x + 3.0}]]
set x [device xmp2 pfet_g5v0d10v5 0.42 2 1 [expr {$x - 0.15}]]
set x [device xmn1 nfet_g5v0d10v5 4 0.5 1 [expr {$x + 2.0}]]
set x [device xmn2 nfet_g5v0d10v5 1.5 0.5 1 [expr {$x + 1.0}]]
set row_right $x

# switched well
# The generator gives every PMOS its own n-well. The five devices on WELL
# overlap theirs and one rectangle fills the corners, so the switched well is
# a single n-well, kept apart from the level shifter's well on VOUT.
set well_top 0
foreach name {xmw1 xmw2 xmo xmw3 xmw4} {
    set well_top [expr {max($well_top, [dict get $devices($name) y2])}]
}
rect nwell $well_left 0 $well_right $well_top

set row_top 0
foreach name [array names devices] {
    set row_top [expr {max($row_top, [dict get $devices($name) y2])}]
}

# Position of a pin: a contact column (0 to nf from the left), the gate
# contact strip above the diffusion, or the left side of the guard ring.
# Columns sit l + 0.29 um apart, and the strips of several fingers are joined.
proc pin {name which} {
    global devices
    dict with devices($name) {
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set shift [expr {$type eq "pfet_g5v0d10v5" ? 0.18 : 0.155}]
        set rise [expr {$type eq "pfet_g5v0d10v5" ? 0.32 : 0.275}]
        set pitch [expr {$l + 0.29}]
    }
    if {$which eq "gate"} {
        set y [expr {$cy + $w / 2.0 - $shift + $rise}]
        if {$nf > 1} {
            rect metal1 [expr {$cx - $nf / 2.0 * $pitch + 0.165}] [expr {$y - 0.115}] \
                [expr {$cx + $nf / 2.0 * $pitch - 0.165}] [expr {$y + 0.115}]
        }
        rect metal1 [expr {$cx - 0.23}] [expr {$y - 0.13}] [expr {$cx + 0.23}] [expr {$y + 0.13}]
        return [list $cx $y]
    }
    if {$which eq "ring"} {
        set x [expr {$x1 + $margin}]
        square mcon $x $cy 0.085
        rect metal1 [expr {$x - 0.13}] [expr {$cy - 0.25}] [expr {$x + 0.13}] [expr {$cy + 0.25}]
        return [list $x $cy]
    }
    set x [expr {$cx + ($which - $nf / 2.0) * $pitch}]
    set y [expr {$cy - $shift}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] [expr {$y + 0.23}]
    return [list $x $y]
}

# A net's metal3 bus under the row (lower) or over it (upper), and a metal2
# stub from a via1 on every pin to a via2 on the bus. The bus spans its vias
# and keeps its left end for a port label.
set buses(lower) 0
set buses(upper) 0
proc bus {net side pins} {
    global buses bus_y bus_left bus_right row_top
    set index [incr buses($side)]
    if {$side eq "lower"} {
        set bus [expr {-0.2 - $index * 1.0}]
    } else {
        set bus [expr {$row_top + 0.2 + $index * 1.0}]
    }
    set xs {}
    foreach {name which} $pins {
        lassign [pin $name $which] x y
        lappend xs $x
        square via1 $x $y 0.13
        if {$side eq "lower"} {
            rect metal2 [expr {$x - 0.15}] [expr {$bus - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.22}]
        } else {
            rect metal2 [expr {$x - 0.15}] [expr {$y - 0.22}] [expr {$x + 0.15}] [expr {$bus + 0.25}]
        }
        square via2 $x $bus 0.14
    }
    set bus_y($net,$side) $bus
    set bus_left($net,$side) [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set bus_right($net,$side) [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect metal3 $bus_left($net,$side) [expr {$bus - 0.25}] $bus_right($net,$side) [expr {$bus + 0.25}]
}

# A net with buses on both sides is joined by a metal2 riser, past the right
# end of the row unless a gap in the row is given.
set link_x [expr {$row_right + 1.5}]
proc link {net {x {}}} {
    global bus_y bus_right link_x
    if {$x eq {}} {
        set x $link_x
        set link_x [expr {$link_x + 1.0}]
    }
    set low $bus_y($net,lower)
    set high $bus_y($net,upper)
    rect metal2 [expr {$x - 0.15}] [expr {$low - 0.25}] [expr {$x + 0.15}] [expr {$high + 0.25}]
    foreach side {lower upper} {
        set y $bus_y($net,$side)
        square via2 $x $y 0.14
        rect metal3 [expr {min($bus_right($net,$side), $x - 0.25)}] [expr {$y - 0.25}] \
            [expr {max($bus_right($net,$side), $x + 0.25)}] [expr {$y + 0.25}]
    }
}

# A metal2 jumper between pins of neighbouring devices, across from the
# first pin and then straight to the second.
proc jumper {from to} {
    lassign [pin {*}$from] x1 y1
    lassign [pin {*}$to] x2 y2
    square via1 $x1 $y1 0.13
    square via1 $x2 $y2 0.13
    rect metal2 [expr {min($x1, $x2) - 0.22}] [expr {$y1 - 0.15}] [expr {max($x1, $x2) + 0.22}] [expr {$y1 + 0.15}]
    rect metal2 [expr {$x2 - 0.15}] [expr {min($y1, $y2) - 0.22}] [expr {$x2 + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# TOP
bus TOP lower {xmwn 1 xmw1 1 xmo 1 xmw4 1}
bus TOP upper {xmwn gate xmw2 gate}

# VOUT
bus VOUT lower {xmw2 1 xmo 0 xmo 2 xmp1 ring xmp1 1 xmp2 ring xmp2 1}
bus VOUT upper {xmw1 gate}

# WELL
bus WELL lower {xmwn 0 xmw1 ring xmw1 0 xmw1 2 xmw2 ring xmw2 0 xmo ring
    xmw3 ring xmw3 0 xmw4 ring}

# TIE
bus TIE lower {xmw3 1 xmw4 0}

# GATEB
# MP2 alone pulls GATEB up, so its wire is the shortest we can draw: a
# jumper from the MP1 gate to the MP2 drain next to it and a short bus to MN2.
bus GATEB lower {xmp2 0 xmn2 0}
jumper {xmp1 gate} {xmp2 0}

# VSS
bus VSS lower {xmwn ring xmn1 ring xmn1 1 xmn2 ring xmn2 1}

# OGB
bus OGB upper {xmw4 gate xmn2 gate}

# OG
bus OG upper {xmn1 gate}

# GATE
# Every fF on GATE is charged from VOUT on each transfer. The upper bus is
# drawn last, so that it runs outside the other upper buses, and its riser
# goes through the gap between MP2 and MN1.
bus GATE lower {xmp1 0 xmn1 0}
bus GATE upper {xmo gate xmw3 gate xmp2 gate}
link GATE [expr {([dict get $devices(xmp2) x2] + [dict get $devices(xmn1) x1]) / 2.0}]

# links
foreach net {TOP VOUT} { link $net }

# substrate collector
# The switched well's junctions come forward on transfers, so a p+ ring on
# VSS runs round the well to collect the carriers that they inject. Its
# bottom corners drop on metal2 to the VSS bus. The ring sits 0.8 um off
# the well, because its thick-oxide marker must stay 0.7 um clear of the
# well clamp's on the left (hvi.2a).
set collector_gap 0.8
set collector(left) [expr {$well_left - $collector_gap}]
set collector(right) [expr {$well_right + $collector_gap}]
set collector(bottom) [expr {-$collector_gap}]
set collector(top) [expr {$well_top + $collector_gap}]
proc collector_side {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::mvsubconn_draw
    sky130::mcon_draw
}
foreach y [list $collector(bottom) $collector(top)] {
    collector_side [expr {$collector(left) - 0.2}] [expr {$y - 0.2}] [expr {$collector(right) + 0.2}] [expr {$y + 0.2}]
}
foreach x [list $collector(left) $collector(right)] {
    collector_side [expr {$x - 0.2}] [expr {$collector(bottom) - 0.2}] [expr {$x + 0.2}] [expr {$collector(top) + 0.2}]
    square via1 $x $collector(bottom) 0.13
    rect metal2 [expr {$x - 0.15}] [expr {$bus_y(VSS,lower) - 0.25}] [expr {$x + 0.15}] [expr {$collector(bottom) + 0.22}]
    square via2 $x $bus_y(VSS,lower) 0.14
}

# well capacitor
# The MIM sits under the lower buses, below the switched well. Its top plate
# is the well and its bottom plate VOUT, so it adds no capacitance from the
# well to the substrate. Each plate rises on metal4 to a via3 on its bus.
set cap_side 14
set cap_x [expr {$well_left - 2.0}]
set cap_y [expr {$bus_y(GATE,lower) - 1.25 - ($cap_side + 0.4)}]
box [um $cap_x] [um $cap_y] [um $cap_x] [um $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcw w $cap_side l $cap_side
set cap_centre_x [expr {$cap_x + 7.93 - (14 - $cap_side) / 2.0}]
set cap_centre_y [expr {$cap_y + $cap_side / 2.0 + 0.2}]
proc riser {net x bottom} {
    global bus_y bus_left bus_right
    set y $bus_y($net,lower)
    rect metal4 [expr {$x - 0.5}] $bottom [expr {$x + 0.5}] [expr {$y + 0.25}]
    square via3 $x $y 0.16
    rect metal3 [expr {min($bus_left($net,lower), $x - 0.5)}] [expr {$y - 0.25}] \
        [expr {max($bus_right($net,lower), $x + 0.5)}] [expr {$y + 0.25}]
}
riser WELL [expr {$cap_centre_x - 1.0}] [expr {$cap_centre_y + $cap_side / 2.0 - 1.0}]
riser VOUT [expr {$cap_centre_x + $cap_side / 2.0 + 0.67}] [expr {$cap_centre_y + $cap_side / 2.0 - 0.5}]

# ports
set index 0
foreach {net side} {TOP lower VOUT lower OG upper OGB upper VSS lower} {
    set left $bus_left($net,$side)
    set y $bus_y($net,$side)
    box [um $left] [um [expr {$y - 0.25}]] [um [expr {$left + 0.5}]] [um [expr {$y + 0.25}]]
    label $net c metal3
    port make [incr index]
}

gds write ../pump_out.gds
quit -noprompt
