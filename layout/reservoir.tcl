# Writes the layout of reservoir: 14 stacked MIM footprints on VOUT
# Coordinates are in um. Units sit in two rows of seven, with the metal3
# plates on one sheet and VOUT on a metal4 bus above the rows.

load reservoir -force

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A contact area on x0 y0 x1 y1; the kit's procs add the metal around it
proc contact {type x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    sky130::${type}_draw
}

# Places a kit cell so that the point dx dy from its lower left corner,
# once flipped if asked, lands on x y
proc place {name type x y dx dy flip args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type $name {*}$args
    select cell $name
    if {$flip} { sideways }
    lassign [box values] left bottom
    move e [expr {$x - $dx - $left * 0.005}]um
    move n [expr {$y - $dy - $bottom * 0.005}]um
    select clear
}

# One footprint centred on x y. Both generators put the bottom plate
# contact on the right, where the lower cap's metal4 strip would short to
# the metal4 plate of the upper cap, so the upper cap is flipped. Its
# capm2 sits 0.2 um left of the capm, because that strip must stay 1.34 um
# from capm2 (cap2m.11).
proc unit {index x y} {
    place XC${index}A sky130_fd_pr__cap_mim_m3_1 $x $y 15.05 15.05 0 w 29.7 l 29.7
    place XC${index}B sky130_fd_pr__cap_mim_m3_2 [expr {$x - 0.2}] $y 18.05 15.25 1 w 29.7 l 29.7

    # metal5 plate down to the strip, which has its own via3 to metal3
    rect metal4 [expr {$x + 16.01}] [expr {$y - 6}] [expr {$x + 17.6}] [expr {$y + 6}]
    rect metal5 [expr {$x + 14}] [expr {$y - 5.5}] [expr {$x + 17.6}] [expr {$y + 5.5}]
    contact via4 [expr {$x + 16.2}] [expr {$y - 5}] [expr {$x + 17.4}] [expr {$y + 5}]
}

# units
set columns 7
set index 0
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {20 + 38 * $column}]
    foreach y {17 49} {
        unit [incr index] $x $y
    }

    # VOUT between the rows and up to the bus
    rect metal4 [expr {$x - 10}] 32 [expr {$x + 10}] 34
    rect metal5 [expr {$x - 18.25}] 32 [expr {$x - 16.65}] 34
    rect metal4 [expr {$x - 10}] 64 [expr {$x + 10}] 66
}
set right [expr {20 + 38 * ($columns - 1) + 18}]

# VOUT bus
rect metal4 2 65.5 [expr {$right - 20}] 67.5

# VSS sheet
rect metal3 0 0.5 $right 65

# substrate tap at the left edge
box 0.3um 2um 0.6um 30um
sky130::subconn_draw
sky130::mcon_draw vert
rect metal1 0.2 1.9 0.7 30.1
contact via1 0.3 15 0.6 16
contact via2 0.3 15 0.6 16

# ports, in the order of the subcircuit
foreach {name layer x0 y0 x1 y1} {
    VOUT metal4 2 65.5 4 67.5
    VSS metal3 0 0.5 1 1.5
} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

gds write ../reservoir.gds
quit -noprompt
