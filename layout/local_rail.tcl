# Writes the layout of local_rail: poly feed, sense string, clamp amplifier, shunt and MIM units
# Coordinates are in um. The resistors stand on the left, the MOS row in the
# middle with its metal3 buses under and over it, the small MIM units above
# the buses and the decoupling units below them. MIM plates reach their
# buses on metal4 risers.

load local_rail -force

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

# Places a kit cell with its own origin on x y
proc place {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1
    select cell $name
    move e [expr {$x + $x1 * 0.005}]um
    move n [expr {$y + $y1 * 0.005}]um
    select clear
}

# Places a MOS with the left side of its guard ring on x and its centre on
# y = 0, and returns the right side of the ring. The gate contact is on top
# only and the ring has metal1 along the bottom.
proc device {name type w l nf x} {
    global devices
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf topc 1 botc 0 viagb 100
    lassign [cellname list property [instance list celldef $name] FIXED_BBOX] x1 y1 x2 y2
    set centre [expr {$x - $x1 * 0.005}]
    select cell $name
    move e [expr {$centre + $x1 * 0.005}]um
    move n [expr {$y1 * 0.005}]um
    select clear
    set devices($name) [dict create type $type w $w l $l nf $nf centre $centre \
        left $x right [expr {$centre + $x2 * 0.005}] ring [expr {$y1 * 0.005}]]
    return [expr {$centre + $x2 * 0.005}]
}

# Position of a pin: a contact column (0 to nf from the left), the gate, the
# ring's bottom metal under the left column (ring) or under the centre
# (body). The gate via sits 0.3 um over the gate contact, clear of the drain
# stubs.
proc pin {name which} {
    global devices
    dict with devices($name) {
        set pmos [string match p* $type]
        set shift [expr {$pmos ? 0.18 : 0.155}]
        set rise [expr {$pmos ? 0.32 : 0.275}]
        set pitch [expr {$l + 0.29}]
        set gate [expr {$w / 2.0 - $shift + $rise}]
    }
    switch $which {
        gate {
            rect metal1 [expr {$centre - 0.18}] $gate [expr {$centre + 0.18}] [expr {$gate + 0.3}]
            return [list $centre [expr {$gate + 0.3}]]
        }
        ring { return [list [expr {$centre - $nf / 2.0 * $pitch}] $ring] }
        body { return [list $centre $ring] }
        default {
            return [list [expr {$centre + ($which - $nf / 2.0) * $pitch}] [expr {-$shift}]]
        }
    }
}

# A source column tied to the ring on metal1
proc tie {name {column 0}} {
    global devices
    lassign [pin $name $column] x y
    rect metal1 [expr {$x - 0.115}] [dict get $devices($name) ring] [expr {$x + 0.115}] $y
}

# MOS row
set x [device XTAIL2 nfet_01v8 0.42 10 1 31]
set x [device XTAIL1 nfet_01v8 0.42 10 1 [expr {$x + 0.6}]]
set x [device XIN_S nfet_01v8 0.42 4 1 [expr {$x + 0.6}]]
set x [device XIN_R nfet_01v8 0.42 4 1 [expr {$x + 0.6}]]
set x [device XLD_R pfet_01v8 0.84 2 1 [expr {$x + 1.5}]]
set x [device XLD_S pfet_01v8 0.84 2 1 [expr {$x + 0.6}]]
set x [device XSH pfet_01v8 4 0.5 2 [expr {$x + 0.6}]]
rect nwell [expr {[dict get $devices(XLD_R) left] - 0.3}] -2.92 [expr {$x + 0.3}] 2.92

foreach name {XTAIL2 XLD_R XLD_S XSH} { tie $name }
tie XSH 2

set row_bottom 0
set row_top 0
foreach name [array names devices] {
    set row_bottom [expr {min($row_bottom, [dict get $devices($name) ring])}]
    set row_top [expr {max($row_top, -[dict get $devices($name) ring])}]
}

# mirror
# XLD_R is diode connected and drives the XLD_S gate on metal1 beside it
set centre [dict get $devices(XLD_R) centre]
rect metal1 [expr {$centre + 0.85}] 0.1 [expr {$centre + 1.26}] 0.675
rect metal1 [expr {$centre + 0.9}] 0.445 [expr {[dict get $devices(XLD_S) centre] - 0.9}] 0.675

# shunt gate, both fingers
set centre [dict get $devices(XSH) centre]
rect metal1 [expr {$centre - 0.625}] 2.025 [expr {$centre + 0.625}] 2.255

# A net's metal3 bus under the row (lower) or over it (upper), and a metal2
# stub from a via1 on every pin to a via2 on the bus
set buses(lower) 0
set buses(upper) 0
proc bus {net side pins} {
    global buses bus_y bus_left bus_right row_top row_bottom
    set index [incr buses($side)]
    if {$side eq "lower"} {
        set bus [expr {$row_bottom - 0.6 - $index * 1.0}]
    } else {
        set bus [expr {$row_top + 0.4 + $index * 1.0}]
    }
    set bus_y($net,$side) $bus
    set bus_left($net,$side) 1e9
    set bus_right($net,$side) -1e9
    foreach {name which} $pins {
        stub $net $side {*}[pin $name $which]
    }
}

# Widens a bus to reach x
proc reach {net side x} {
    global bus_y bus_left bus_right
    set y $bus_y($net,$side)
    set bus_left($net,$side) [expr {min($bus_left($net,$side), $x - 0.25)}]
    set bus_right($net,$side) [expr {max($bus_right($net,$side), $x + 0.25)}]
    rect metal3 $bus_left($net,$side) [expr {$y - 0.25}] $bus_right($net,$side) [expr {$y + 0.25}]
}

# A metal2 stub from a via1 on x y to a via2 on the bus
proc stub {net side x y} {
    global bus_y
    set bus $bus_y($net,$side)
    via via1 $x $y
    rect metal2 [expr {$x - 0.15}] [expr {min($y, $bus)}] [expr {$x + 0.15}] [expr {max($y, $bus)}]
    via via2 $x $bus
    reach $net $side $x
}

# A metal4 riser of the given width from y down or up to a via3 on the bus
proc riser {net side x y width} {
    global bus_y
    set bus $bus_y($net,$side)
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {min($y, $bus - 0.25)}] [expr {$x + $half}] [expr {max($y, $bus + 0.25)}]
    via via3 $x $bus
    reach $net $side $x
}

# A metal2 riser on x from a net's lower bus to its upper bus
proc link {net x} {
    global bus_y
    rect metal2 [expr {$x - 0.15}] $bus_y($net,lower) [expr {$x + 0.15}] $bus_y($net,upper)
    foreach side {lower upper} {
        via via2 $x $bus_y($net,$side)
        reach $net $side $x
    }
}

# amplifier and shunt
bus mirror lower {XIN_R 1 XLD_R 1}
bus amp lower {XIN_S 1 XLD_S 1}
bus tail lower {XTAIL1 1 XIN_S 0 XIN_R 0}
bus t1 lower {XTAIL2 1 XTAIL1 0}
bus VDDL lower {XLD_R ring XLD_S ring XSH ring}
bus VSS lower {XTAIL2 ring XTAIL1 body XIN_S body XIN_R body XSH 1}
bus VREF upper {XTAIL2 gate XTAIL1 gate XIN_R gate}
bus amp upper {XSH gate}
bus SENSE upper {XIN_S gate}
link amp [expr {([dict get $devices(XLD_S) right] + [dict get $devices(XSH) left]) / 2.0}]

# feed and sense string
# The 17 strips are alike and evenly spaced, with their rings overlapping,
# and fold into one string. Metal1 rails join the rings top and bottom.
set strip_bottom [expr {$row_bottom + 45.645}]
place XR sky130_fd_pr__res_xhigh_po_1p41 1.27 [expr {$row_bottom + 4.945}] w 1.41 l 4.6 viagb 100
set strips {XSU1 XSU2 XSU3 XSU4 XSU5 XSU6 XSL1 XSL2 XSL3 XSL4 XSL5 XSL6 XSL7 XSL8 XSL9 XSL10 XSL11}
set index 0
foreach name $strips {
    set x [expr {3.78 + $index * 1.48}]
    place $name sky130_fd_pr__res_xhigh_po_0p35 $x $strip_bottom w 0.35 l 86 viagb 100 viagt 100
    lappend strip_x $x
    incr index
}
set last [lindex $strip_x end]
rect metal1 0.025 [expr {$row_bottom - 0.115}] [expr {$last + 0.715}] [expr {$row_bottom + 0.115}]
rect metal1 [expr {[lindex $strip_x 0] - 0.715}] [expr {$strip_bottom + 45.53}] \
    [expr {$last + 0.715}] [expr {$strip_bottom + 45.76}]

# Strip k joins strip k + 1 at the top for odd k and at the bottom for even k
set low [expr {$strip_bottom - 44.3}]
set high [expr {$strip_bottom + 44.0}]
for {set index 0} {$index < 16} {incr index} {
    set y [expr {$index % 2 ? $low : $high}]
    rect metal1 [lindex $strip_x $index] [expr {$y - 0.3}] [lindex $strip_x [expr {$index + 1}]] [expr {$y + 0.3}]
}
rect metal1 [expr {$last - 0.125}] [expr {$strip_bottom + 44.5}] [expr {$last + 0.125}] [expr {$strip_bottom + 45.6}]

# feed to the string's VDDL end
rect metal1 1.27 [expr {$low - 0.3}] [lindex $strip_x 0] [expr {$low + 0.3}]
stub VDDL lower [lindex $strip_x 0] $low
stub VSS lower $last $row_bottom
stub SENSE upper [expr {([lindex $strip_x 5] + [lindex $strip_x 6]) / 2.0}] $low

# VDD at the top of the feed
set vdd_y [expr {$row_bottom + 8.8}]
via via1 1.27 $vdd_y
rect metal2 1.0 $vdd_y 1.54 [expr {$vdd_y + 1.5}]

# small MIM units
# Bottom edges line up 1.5 um over the upper buses (capm.11). The plates of
# each group share one metal3 sheet, and the top plates of CU and CL are
# joined by metal4 straps above the row.
set base [expr {$row_top + 0.4 + 3 * 1.0 + 0.25 + 1.5}]
set strap [expr {$base + 4.8}]
proc unit {name side x} {
    global base
    place $name sky130_fd_pr__cap_mim_m3_1 $x [expr {$base + $side / 2.0}] w $side l $side
}
proc strap_stub {x side} {
    global base strap
    rect metal4 [expr {$x - 0.5}] [expr {$base + $side - 0.3}] [expr {$x + 0.5}] [expr {$strap + 0.25}]
}

# CU, from VDDL to SENSE
for {set index 0} {$index < 11} {incr index} {
    set x [expr {33.93 + $index * 6}]
    unit XCU[expr {$index + 1}] 4 $x
    strap_stub [expr {$x - 0.73}] 4
}
rect metal3 31 [expr {$base - 0.2}] [expr {$x + 2.93}] [expr {$base + 4.2}]
rect metal4 29.7 [expr {$strap - 0.25}] [expr {$x - 0.23}] [expr {$strap + 0.25}]
riser VDDL lower 30.2 [expr {$strap + 0.25}] 1.0
set sense_x [expr {$x + 2.67}]
riser SENSE upper $sense_x [expr {$base + 2.0}] 0.48
rect metal4 [expr {$sense_x - 0.24}] [expr {$base + 4}] [expr {$sense_x + 0.24}] [expr {$strap + 0.25}]

# CL, from SENSE to VSS
for {set index 0} {$index < 6} {incr index} {
    set x [expr {100.88 + $index * 5.5}]
    unit XCL[expr {$index + 1}] 3.5 $x
    strap_stub [expr {$x - 0.73}] 3.5
}
rect metal4 [expr {$sense_x - 0.24}] [expr {$strap - 0.25}] [expr {$x - 0.23}] [expr {$strap + 0.25}]

# tail units and compensation, on VSS
unit XTAILC 4 134.4
riser t1 lower 133.67 [expr {$base + 2.0}] 1.0
unit XTAILCS 4 140.4
riser tail lower 139.67 [expr {$base + 2.0}] 1.0
unit XCOMP 8 148.7
riser amp upper 147.97 [expr {$base + 4.0}] 1.0
riser VSS lower 153.37 [expr {$base + 4.0}] 0.48
rect metal3 98.0 [expr {$base - 0.2}] 153.63 [expr {$base + 8.2}]

# decoupling
# Below the buses, with their bottom plates on one sheet up to the VSS bus
set decouple [expr {$bus_y(VSS,lower) - 0.25 - 1.6 - 15.0}]
foreach name {XC1 XC2 XC3} x {46.93 78.93 110.93} {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $decouple w 30 l 30
    riser VDDL lower [expr {$x - 0.73}] [expr {$decouple + 14}] 1.0
}
rect metal3 31 [expr {$decouple - 15.2}] 126.86 $bus_y(VSS,lower)
reach VSS lower 126.86

# ports, in the order of the subcircuit
box 1.0um ${vdd_y}um 1.54um [expr {$vdd_y + 1.5}]um
label VDD c metal2
port make 1
set index 1
foreach {net side} {VDDL lower VSS lower VREF upper} {
    set left $bus_left($net,$side)
    set y $bus_y($net,$side)
    box [expr {$left}]um [expr {$y - 0.25}]um [expr {$left + 0.5}]um [expr {$y + 0.25}]um
    label $net c metal3
    port make [incr index]
}

gds write ../local_rail.gds
quit -noprompt
