# Writes the layout of one doubler unit of the pump stack, named by PUMP_UNIT
# Coordinates are in um. The left rails, SW at the left edge and BASE under
# TOP line up with the neighbouring units, so the units can abut in a column.

# unit sizes
# Total widths in um and finger counts of S2, M6 and XCN, the side of the MIM
# XCB on B and the total width of the clamp XCL, 0 where a unit has none
set units {
    pump_unit1 {s2_width 8   s2_fingers 2 m6_width 4   m6_fingers 1 cn_width 1.5 cn_fingers 1 cb_side 5 cl_width 0}
    pump_unit2 {s2_width 2   s2_fingers 1 m6_width 0.5 m6_fingers 1 cn_width 1.2 cn_fingers 1 cb_side 0 cl_width 0}
    pump_unit3 {s2_width 1.5 s2_fingers 1 m6_width 0.5 m6_fingers 1 cn_width 0.5 cn_fingers 1 cb_side 0 cl_width 24}
}

# shared sizes, with the MIM units of C1 and C2
set shared {d1_width 60 d1_fingers 6 d2_width 20 d2_fingers 2 cl_fingers 2 c1_units 2 c2_units 2}

set cell $env(PUMP_UNIT)
if {![dict exists $units $cell]} {
    error "no sizes for $cell"
}
dict with shared {}
dict with units $cell {}

load $cell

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

proc vias {types x y} {
    foreach type $types { via $type $x $y }
}

# A kit device centred on x y. Every MOS has its guard ring, with metal on
# the bottom side, and its gate contact on top only, so the sources drop to
# the ring on metal1. The generator's fixed box is the ring's centre line.
proc device {name type x y args} {
    global devices
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    set bbox [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    move e [expr {$x + [lindex $bbox 0] * 0.005}]um
    move n [expr {$y + [lindex $bbox 1] * 0.005}]um
    select clear
    set devices($name) [dict merge $args [dict create type $type x $x y $y \
        ring_bottom [expr {$y + [lindex $bbox 1] * 0.005}]]]
}

proc mos {name type x y width length fingers} {
    device $name sky130_fd_pr__$type $x $y w [expr {double($width) / $fingers}] \
        l $length nf $fingers viagb 100 botc 0
}

# Device geometry: the x of a contact column (0 to nf from the left), the y
# of the contacts, of the gate contacts above the diffusion and of the ring
# metal under it
proc column {name index} {
    global devices
    dict with devices($name) {
        return [expr {$x + ($index - $nf / 2.0) * ($l + 0.29)}]
    }
}

proc contact_y {name} {
    global devices
    dict with devices($name) {
        return [expr {$y - ([string match *pfet* $type] ? 0.18 : 0.155)}]
    }
}

proc gate_y {name} {
    global devices
    dict with devices($name) {
        return [expr {$y + $w / 2.0 + ([string match *pfet* $type] ? 0.14 : 0.12)}]
    }
}

proc ring_y {name} {
    global devices
    return [dict get $devices($name) ring_bottom]
}

proc fingers {name} {
    global devices
    return [dict get $devices($name) nf]
}

# all contact columns, the sources (even) and the drains (odd)
proc columns {name} {
    set list {}
    for {set index 0} {$index <= [fingers $name]} {incr index} { lappend list $index }
    return $list
}

proc sources {name} {
    set list {}
    for {set index 0} {$index <= [fingers $name]} {incr index 2} { lappend list $index }
    return $list
}

proc drains {name} {
    set list {}
    for {set index 1} {$index <= [fingers $name]} {incr index 2} { lappend list $index }
    return $list
}

# wiring helpers
proc strip {name index y0 y1} {
    set x [column $name $index]
    rect metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
}

proc to_ring {name indices} {
    foreach index $indices {
        strip $name $index [ring_y $name] [contact_y $name]
    }
}

proc to_gate {name indices} {
    foreach index $indices {
        strip $name $index [contact_y $name] [expr {[gate_y $name] + 0.115}]
    }
}

# Joins the gate contacts of several fingers, between the outer columns
proc gate_strap {name {left {}}} {
    set y [gate_y $name]
    set last [fingers $name]
    if {$left eq {}} {
        set left [expr {[column $name 0] + 0.165}]
    }
    rect metal1 $left [expr {$y - 0.115}] [expr {[column $name $last] - 0.165}] [expr {$y + 0.115}]
}

proc gate_up {name top} {
    global devices
    set x [dict get $devices($name) x]
    rect metal1 [expr {$x - 0.15}] [expr {[gate_y $name] - 0.04}] [expr {$x + 0.15}] $top
    vias {via1 via2} $x $top
}

proc vss_drop {name} {
    global devices
    set x [dict get $devices($name) x]
    rect metal1 [expr {$x - 0.3}] 1 [expr {$x + 0.3}] [ring_y $name]
}

# Columns to a metal2 bar and riser at x, up to a via2 on a bus at top
proc riser {name indices x top} {
    set y [contact_y $name]
    set xs [list $x]
    foreach index $indices {
        set column [column $name $index]
        via via1 $column $y
        lappend xs $column
    }
    rect metal2 [tcl::mathfunc::min {*}$xs] [expr {$y - 0.15}] [tcl::mathfunc::max {*}$xs] [expr {$y + 0.15}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $top
    via via2 $x $top
}

# placement
set mos_y 10
mos XD1 nfet_05v0_nvt 20 $mos_y $d1_width 1 $d1_fingers
mos XD2 nfet_05v0_nvt 29 $mos_y $d2_width 1 $d2_fingers
mos XM5 pfet_g5v0d10v5 35 $mos_y 1 2 1
mos XM6 nfet_g5v0d10v5 40.5 $mos_y $m6_width 0.5 $m6_fingers
mos XS2 pfet_g5v0d10v5 45.5 $mos_y $s2_width 0.5 $s2_fingers
mos XCN nfet_g5v0d10v5 50.5 $mos_y $cn_width 1 $cn_fingers
mos XS1 nfet_g5v0d10v5 55.5 $mos_y 4 0.5 1
if {$cl_width > 0} {
    mos XCL nfet_05v0_nvt 64 $mos_y $cl_width 1.5 $cl_fingers
}
if {$cb_side > 0} {
    set cb_x 66
    device XCB sky130_fd_pr__cap_mim_m3_1 $cb_x $mos_y w $cb_side l $cb_side
}

# MIM units
# All are 28 um squares on a 32 um pitch, C1 first. C2's first unit carries
# the TOP and BASE ports.
set mim_y 42
set mim_half 14
for {set index 0} {$index < $c1_units + $c2_units} {incr index} {
    set x [expr {32 + 32 * $index}]
    if {$index < $c1_units} {
        set name XC1
        set count $c1_units
        set unit $index
        lappend c1_xs $x
    } else {
        set name XC2
        set count $c2_units
        set unit [expr {$index - $c1_units}]
        lappend c2_xs $x
    }
    if {$count > 1} {
        append name [format %c [expr {65 + $unit}]]
    }
    device $name sky130_fd_pr__cap_mim_m3_1 $x $mim_y w 28 l 28
}
set port_x [lindex $c2_xs 0]
set right_x [expr {[lindex $c2_xs end] + $mim_half + 2}]

# bus heights
set sw_y 17.25
set g_y 18.45
set s1g_y 19.65
set a_y 20.85
set top_y 22.05
set b_y 23.5
set plate_y [expr {$mim_y - $mim_half}]

# rails
foreach x {1 4 7 10} {
    rect metal2 $x 0 [expr {$x + 2}] 60
}

# VSS
# A p+ tap runs under the VSS rail along the unit and up its right edge
# beside C2, so the substrate under every device is held to VSS.
rect metal1 1 1 [expr {$right_x + 0.4}] 2.5
via via1 2 1.75
box 13um 1.6um [expr {$right_x + 0.3}]um 1.9um
sky130::mvsubconn_draw
sky130::mcon_draw
box ${right_x}um 1.6um [expr {$right_x + 0.3}]um [expr {$mim_y + $mim_half - 1}]um
sky130::mvsubconn_draw
sky130::mcon_draw vert
rect metal1 [expr {$right_x - 0.1}] 1 [expr {$right_x + 0.4}] [expr {$mim_y + $mim_half - 1}]
foreach name {XD1 XD2 XM6 XCN XS1} {
    vss_drop $name
}
foreach name {XM6 XS1} {
    to_ring $name [sources $name]
}
if {$cb_side > 0} {
    rect metal3 [expr {$cb_x + 1.3}] 1.2 [expr {$cb_x + 2.7}] [expr {$mos_y - $cb_side / 2.0}]
    vias {via1 via2} [expr {$cb_x + 2}] 1.75
}
if {$cl_width > 0} {
    vss_drop XCL
    to_ring XCL [sources XCL]
    to_gate XCL [sources XCL]
    rect metal1 [expr {[column XCL 0] - 0.115}] [expr {[gate_y XCL] - 0.115}] \
        [expr {[column XCL [fingers XCL]] + 0.115}] [expr {[gate_y XCL] + 0.115}]
}

# VDD
gate_strap XD1 5
via via1 5 [gate_y XD1]
to_gate XD1 [drains XD1]

# PH
rect metal3 7 [expr {$plate_y + 28}] [expr {[lindex $c1_xs end] + 15}] [expr {$plate_y + 31}]
via via2 8 [expr {$plate_y + 30}]

# S1G
rect metal3 10.5 [expr {$s1g_y - 0.25}] [expr {[dict get $devices(XS1) x] + 0.3}] [expr {$s1g_y + 0.25}]
via via2 11 $s1g_y
gate_up XS1 $s1g_y

# SW
rect metal3 0 [expr {$sw_y - 0.25}] [expr {[dict get $devices(XCN) x] + 0.3}] [expr {$sw_y + 0.25}]
foreach name {XM5 XM6 XCN} {
    if {[fingers $name] > 1} { gate_strap $name }
    gate_up $name $sw_y
}

# A
set a_xs {}
set d1_last [fingers XD1]
riser XD1 [sources XD1] [column XD1 $d1_last] $a_y
lappend a_xs [column XD1 $d1_last]
set d2_last [column XD2 [fingers XD2]]
to_gate XD2 [sources XD2]
rect metal1 [expr {[column XD2 0] - 0.115}] [expr {[gate_y XD2] - 0.115}] \
    [expr {$d2_last + 0.115}] [expr {[gate_y XD2] + 0.115}]
rect metal1 [expr {$d2_last - 0.15}] [expr {[gate_y XD2] - 0.115}] [expr {$d2_last + 0.15}] $a_y
vias {via1 via2} $d2_last $a_y
lappend a_xs $d2_last
to_ring XM5 [sources XM5]
riser XM5 [sources XM5] [expr {[column XM5 0] - 1.3}] $a_y
lappend a_xs [expr {[column XM5 0] - 1.3}]
foreach x $c1_xs {
    set plate [expr {$x - 5.5}]
    rect metal4 [expr {$plate - 0.5}] [expr {$a_y - 0.35}] [expr {$plate + 0.5}] [expr {$plate_y + 0.5}]
    via via3 $plate $a_y
    lappend a_xs $plate
}
rect metal3 [expr {[tcl::mathfunc::min {*}$a_xs] - 0.5}] [expr {$a_y - 0.25}] \
    [expr {[tcl::mathfunc::max {*}$a_xs] + 0.3}] [expr {$a_y + 0.25}]

# G
set g_xs {}
foreach name {XM5 XM6} {
    set x [expr {[column $name [fingers $name]] + 1.2}]
    riser $name [drains $name] $x $g_y
    lappend g_xs $x
}
if {[fingers XS2] > 1} { gate_strap XS2 }
gate_up XS2 $g_y
lappend g_xs [dict get $devices(XS2) x]
rect metal3 [expr {[tcl::mathfunc::min {*}$g_xs] - 0.15}] [expr {$g_y - 0.25}] \
    [expr {[tcl::mathfunc::max {*}$g_xs] + 0.3}] [expr {$g_y + 0.25}]

# B
set b_xs {}
foreach {name indices} [list XS2 [drains XS2] XCN [columns XCN] XS1 [drains XS1]] {
    set x [expr {[column $name [fingers $name]] + 1.2}]
    riser $name $indices $x $b_y
    lappend b_xs $x
}
if {$cl_width > 0} {
    set x [expr {[column XCL [fingers XCL]] + 1.06}]
    riser XCL [drains XCL] $x $b_y
}
if {$cb_side > 0} {
    set x [expr {$cb_x - 1.5}]
    rect metal4 [expr {$x - 0.5}] $mos_y [expr {$x + 0.5}] [expr {$b_y + 0.3}]
    via via3 $x $b_y
}
foreach x $c2_xs {
    rect metal3 [expr {$x - 10}] [expr {$b_y - 0.5}] [expr {$x + 12}] [expr {$plate_y + 0.5}]
}
rect metal3 [expr {[tcl::mathfunc::min {*}$b_xs] - 0.45}] [expr {$b_y - 0.5}] \
    [expr {[lindex $c2_xs end] + 12}] [expr {$b_y + 0.5}]

# TOP
set d2_middle [column XD2 [lindex [drains XD2] 0]]
via via1 $d2_middle [contact_y XD2]
rect metal2 [expr {$d2_middle - 0.15}] [contact_y XD2] [expr {$d2_middle + 0.15}] $top_y
via via2 $d2_middle $top_y
foreach x $c2_xs {
    set plate [expr {$x - 11.5}]
    rect metal4 [expr {$plate - 0.5}] [expr {$top_y - 0.35}] [expr {$plate + 0.5}] [expr {$plate_y + 0.5}]
    via via3 $plate $top_y
}
rect metal3 [expr {$d2_middle - 0.15}] [expr {$top_y - 0.25}] [expr {[lindex $c2_xs end] - 11.2}] [expr {$top_y + 0.25}]
rect metal4 [expr {$port_x - 2}] [expr {$plate_y + 27}] [expr {$port_x + 2}] 60

# BASE
to_ring XS2 [sources XS2]
set x [dict get $devices(XS2) x]
rect metal1 [expr {$x - 0.15}] 4.2 [expr {$x + 0.15}] [ring_y XS2]
via via1 $x 4.5
rect metal2 [expr {$x - 0.15}] 0.2 [expr {$x + 0.15}] 4.5
rect metal2 [expr {$x - 0.15}] 0.2 [expr {$port_x + 0.2}] 0.8
vias {via2 via3} $port_x 0.5
rect metal3 [expr {$port_x - 0.4}] 0.2 [expr {$port_x + 0.4}] 0.8
rect metal4 [expr {$port_x - 2}] 0 [expr {$port_x + 2}] 1.2

# ports, in the order of the subcircuit
foreach {name layer x0 y0 x1 y1} [list \
    VDD metal2 4 59 6 60 \
    VSS metal2 1 59 3 60 \
    PH metal2 7 59 9 60 \
    S1G metal2 10 59 12 60 \
    SW metal3 0 [expr {$sw_y - 0.25}] 0.5 [expr {$sw_y + 0.25}] \
    BASE metal4 [expr {$port_x - 2}] 0 [expr {$port_x + 2}] 1.2 \
    TOP metal4 [expr {$port_x - 2}] 59 [expr {$port_x + 2}] 60] {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

gds write ../$cell.gds
quit -noprompt
