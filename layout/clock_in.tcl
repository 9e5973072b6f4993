# Writes the layout of clock_in: the 5 V input inverter and the 1.8 V taper to CLK
# Coordinates are in um. The devices stand in one row with their guard rings,
# nets run on metal3 buses under and over the row, and each pin reaches its
# bus on a metal2 stub.

load clock_in -force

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

# Position of a pin: a contact column (0 to nf from the left), the gate, or
# the ring's bottom metal under a column. The gate via sits 0.3 um over the
# gate contact, clear of the drain stubs.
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
        ring {
            set x [expr {$centre - $nf / 2.0 * $pitch}]
            return [list $x $ring]
        }
        default {
            return [list [expr {$centre + ($which - $nf / 2.0) * $pitch}] [expr {-$shift}]]
        }
    }
}

# The left column is the source, tied to the ring on metal1
proc tie {name} {
    global devices
    lassign [pin $name 0] x y
    rect metal1 [expr {$x - 0.115}] [dict get $devices($name) ring] [expr {$x + 0.115}] $y
}

# placement
set x [device XN1 nfet_g5v0d10v5 0.42 0.5 1 0]
set x [device XP1 pfet_g5v0d10v5 1 0.5 1 [expr {$x + 2.5}]]
set x [device XP2 pfet_01v8 0.84 0.15 1 [expr {$x + 3.0}]]
set x [device XN2 nfet_01v8 0.42 0.15 1 [expr {$x + 1.5}]]
set x [device XN3 nfet_01v8 0.84 0.15 1 [expr {$x + 0.6}]]
set x [device XP3 pfet_01v8 1.68 0.15 1 [expr {$x + 1.5}]]
set x [device XP4A pfet_01v8 2 0.15 1 [expr {$x + 0.6}]]
set x [device XP4B pfet_01v8 2 0.15 1 [expr {$x + 0.6}]]
set x [device XN4A nfet_01v8 1 0.15 1 [expr {$x + 1.5}]]
set x [device XN4B nfet_01v8 1 0.15 1 [expr {$x + 0.6}]]
set row_right $x

# The PMOS of the last two stages share one n-well
rect nwell [expr {[dict get $devices(XP3) left] - 0.3}] -1.92 [expr {[dict get $devices(XP4B) right] + 0.3}] 1.92

foreach name [array names devices] { tie $name }

set row_bottom 0
set row_top 0
foreach name [array names devices] {
    set row_bottom [expr {min($row_bottom, [dict get $devices($name) ring])}]
    set row_top [expr {max($row_top, -[dict get $devices($name) ring])}]
}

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
    set xs {}
    foreach {name which} $pins {
        lassign [pin $name $which] x y
        lappend xs $x
        via via1 $x $y
        rect metal2 [expr {$x - 0.15}] [expr {min($y, $bus)}] [expr {$x + 0.15}] [expr {max($y, $bus)}]
        via via2 $x $bus
    }
    set bus_y($net,$side) $bus
    set bus_left($net,$side) [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
    set bus_right($net,$side) [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
    rect metal3 $bus_left($net,$side) [expr {$bus - 0.25}] $bus_right($net,$side) [expr {$bus + 0.25}]
}

# A metal2 riser on x from a net's lower bus to its upper bus
proc link {net x} {
    global bus_y bus_left bus_right
    rect metal2 [expr {$x - 0.15}] $bus_y($net,lower) [expr {$x + 0.15}] $bus_y($net,upper)
    foreach side {lower upper} {
        set y $bus_y($net,$side)
        via via2 $x $y
        rect metal3 [expr {min($bus_left($net,$side), $x - 0.25)}] [expr {$y - 0.25}] \
            [expr {max($bus_right($net,$side), $x + 0.25)}] [expr {$y + 0.25}]
    }
}

# Midpoint of the gap between two devices, for a riser
proc gap {left right} {
    global devices
    return [expr {([dict get $devices($left) right] + [dict get $devices($right) left]) / 2.0}]
}

# rails
bus VSS lower {XN1 ring XN2 ring XN3 ring XN4A ring XN4B ring}
bus VDDL lower {XP1 ring XP2 ring XP3 ring XP4A ring XP4B ring}

# stages
bus CLKIN upper {XN1 gate XP1 gate}
bus in1 lower {XN1 1 XP1 1}
bus in1 upper {XP2 gate XN2 gate}
link in1 [gap XP1 XP2]
bus in2 lower {XP2 1 XN2 1}
bus in2 upper {XN3 gate XP3 gate}
link in2 [gap XN2 XN3]
bus in3 lower {XN3 1 XP3 1}
bus in3 upper {XP4A gate XP4B gate XN4A gate XN4B gate}
link in3 [gap XP3 XP4A]
bus CLK lower {XP4A 1 XP4B 1 XN4A 1 XN4B 1}

# ports, in the order of the subcircuit
set index 0
foreach {net side} {VDDL lower VSS lower CLKIN upper CLK lower} {
    set left $bus_left($net,$side)
    set y $bus_y($net,$side)
    box [expr {$left}]um [expr {$y - 0.25}]um [expr {$left + 0.5}]um [expr {$y + 0.25}]um
    label $net c metal3
    port make [incr index]
}

gds write ../clock_in.gds
quit -noprompt
