# Writes the layout of pump_driver: device rows over shared metal2 channels, from the kit's generators
# Device, track and spine positions were first taken from the earlier track-packing version of this script.

# The sequencer is folded into two pairs of rows, the early stages running
# left to right and the late ones right to left, so the chain turns at the
# third pair of stages and each gate that combines an early and a late tap
# sits between them. The NMOS row of a pair is drawn upside down below its
# PMOS row and the two share one channel, so a chain node stays inside its
# pair. The output stages stand under the gates that drive them.

set here [file dirname [file normalize [info script]]]
set schematic [file join $here .. design pump_driver.spice]

# device sizes from the schematic
set devices [dict create]
set handle [open $schematic]
foreach line [split [read $handle] \n] {
    set line [string trim [lindex [split $line ";"] 0]]
    if {![string match X* $line]} continue
    set fields [regexp -all -inline {\S+} $line]
    set sizes [dict create]
    foreach field [lrange $fields 6 end] {
        lassign [split $field =] key value
        dict set sizes [string tolower $key] $value
    }
    dict set devices [lindex $fields 0] [list [lindex $fields 5] \
        [dict get $sizes w] [dict get $sizes l] [dict get $sizes nf]]
}
close $handle

box values 0 0 0 0
load pump_driver
snap internal

# geometry helpers, in um
proc um {value} {return [format %.3fum [expr {round($value * 200) / 200.0}]]}
proc area {x1 y1 x2 y2} {
    box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
        [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
}
proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}
proc centered {layer x y w h} {
    rect $layer [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]
}
proc via1 {x y {w 0.26} {h 0.26}} {
    centered metal1 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    centered metal2 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    centered via1 $x $y $w $h
}
proc via2 {x y {w 0.28} {h 0.28}} {
    centered metal2 $x $y [expr {$w + 0.09}] [expr {$h + 0.09}]
    centered metal3 $x $y [expr {$w + 0.09}] [expr {$h + 0.09}]
    centered via2 $x $y $w $h
}
proc via3 {x y} {
    centered metal3 $x $y 0.5 0.5
    centered metal4 $x $y 0.38 0.38
    centered via3 $x $y 0.32 0.32
}
proc tapbar {diff contact x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set yc [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.2}] [expr {$yc - 0.085}] [expr {$x2 - 0.2}] [expr {$yc + 0.085}]
        rect locali [expr {$x1 + 0.12}] [expr {$yc - 0.085}] [expr {$x2 - 0.12}] [expr {$yc + 0.085}]
    } else {
        set xc [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$xc - 0.085}] [expr {$y1 + 0.2}] [expr {$xc + 0.085}] [expr {$y2 - 0.2}]
        rect locali [expr {$xc - 0.085}] [expr {$y1 + 0.12}] [expr {$xc + 0.085}] [expr {$y2 - 0.12}]
    }
}

# wires
# A drop runs from a via on its track at y1 to y2 at each x: metal1 to a
# source or drain contact or a load's gate pad, metal3 to a gate via stack.
proc drops {layer y1 y2 xs} {
    set half [expr {$layer eq "metal1" ? 0.115 : 0.15}]
    foreach x $xs {
        rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        if {$layer eq "metal1"} {via1 $x $y1} else {via2 $x $y1}
    }
}
proc widedrops {y1 y2 xs} {
    foreach x $xs {
        rect metal1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
        via1 $x $y1 0.4 2.8
    }
}
proc straps {y1 y2 xs} {
    foreach x $xs {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}
proc spine {x ys} {
    foreach y $ys {
        via2 $x $y
        via3 $x $y
    }
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# MOS loads in the upside-down rows turn their gate contact to the channel
# and take their source and drain down to the row's ground rail.
set loads {XO_C XQ1A_C XQ1A_CN XQ1A_CP XQ1B_C XQ2A_C XQ2B_C XQ3A_C
    XQ5B_C XQ5A_C XQ4B_C XQ4A_C XQ3B_C}

# A device stands on its diffusion edge with the gate up, or hangs from it
# with the gate down. Its gate contacts are strapped on metal1 and lifted to
# a via stack just past the pad.
proc device {instance x edge mode} {
    global devices loads
    set name $instance
    if {![dict exists $devices $name]} {set name [regsub {_[0-9]+$} $name ""]}
    lassign [dict get $devices $name] model w l nf
    set finger [expr {$w / $nf}]
    set drawn $nf

    # At 0.15 um length the kit's generator alternates the gate contacts of
    # a multi-finger device top and bottom, so such fingers are drawn as
    # separate devices in parallel.
    if {$nf > 1 && $l < 0.26} {set drawn 1}

    if {$instance in $loads} {set mode load}
    set pmos [string match *pfet* $model]
    set gatepad [expr {$pmos ? 0.32 : 0.275}]
    switch $mode {
        up {
            set y [expr {$edge - ($pmos ? 0.31 : 0.13)}]
            set pad [expr {$edge + $finger + $gatepad}]
            set via [expr {$pad + 0.715}]
        }
        down {
            set y [expr {$edge - $finger - 0.44}]
            set pad [expr {$edge - $finger - $gatepad}]
            set via [expr {$pad - 0.715}]
        }
        load {
            set y [expr {$edge - $finger - 0.13}]
            set pad [expr {$edge + $gatepad}]
        }
    }
    set top [expr {$mode ne "down"}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $instance w $finger l $l nf $drawn \
        guard 0 topc $top botc [expr {!$top}]
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    select clear
    set center [expr {[magic::i2u [expr {$x1 + $x2}]] / 2.0}]
    set pitch [expr {$l + 0.29}]
    if {$mode eq "load"} {
        centered metal1 $center $pad 0.23 0.23
        return
    }
    set span [expr {($drawn - 1) / 2.0 * $pitch + 0.115}]
    rect metal1 [expr {$center - $span}] [expr {$pad - 0.115}] [expr {$center + $span}] [expr {$pad + 0.115}]
    set gate [expr {$drawn % 2 ? $center : $center + $pitch / 2.0}]
    rect metal1 [expr {$gate - 0.115}] $pad [expr {$gate + 0.115}] $via
    via1 $gate $via
    via2 $gate $via
}

# output NMOS row
tapbar mvpsd mvpsc 0.2 20.5 42.13 21.1
tapbar mvpsd mvpsc 0.2 9.31 42.13 9.91
tapbar mvpsd mvpsc 0.2 9.31 0.8 21.1
tapbar mvpsd mvpsc 41.53 9.31 42.13 21.1
rect mcon 0.7 20.715 41.63 20.885
foreach {instance x} {
    XS1_N 1.5 XOG_N 17.28 XOB_N 25 XW1_N 32.72 XW2_N 34.8 XW3_N 36.88
    XPH_N 38.96
} {device $instance $x 10.81 up}

# output PMOS row
tapbar mvnsd mvnsc 0.2 43.775 46.73 44.375
tapbar mvnsd mvnsc 0.2 32.54 46.73 33.14
tapbar mvnsd mvnsc 0.2 32.54 0.8 44.375
tapbar mvnsd mvnsc 46.13 32.54 46.73 44.375
rect mcon 0.7 43.99 46.23 44.16
foreach {instance x} {
    XS1_P 1.5 XOG_P 17.28 XOB_P 25 XW1_P 32.72 XW2_P 35.16 XW3_P 37.6
    XPH_P 40.04
} {device $instance $x 34.04 up}

# logic NMOS row
tapbar psd psc 0 59.225 44.27 59.825
rect mcon 0.2 59.44 44.07 59.61
foreach {instance x} {
    XOI_N 0 XT_NA 1.23 XT_NB 2.46 XT_C 3.69 XT_CT 5.77 XI7_N 25 XB_NA 26.23
    XB_NB 27.46 XBI_N 28.69 XCI_N 29.92 XCI_C 31.15 XLT_N 33.23 XLX_CN 34.46
    XLI_N 36.54 XQB_CN 37.77 XLK_N 39.85 XLH_N 41.08 XAI_N_0 42.31
    XAI_N_1 43.54
} {device $instance $x 54.535 up}

# logic PMOS row
tapbar nsd nsc 0 71.75 49.31 72.35
rect mcon 0.2 71.965 49.11 72.135
foreach {instance x} {
    XOI_P 0 XT_PA 1.59 XT_PB 3.18 XI7_P 25 XB_PA 26.59 XB_PB 28.18 XBI_P 29.77
    XCI_P 31.36 XCI_CP 32.95 XLT_P 35.39 XLX_CP 36.98 XLI_P 39.42 XQB_CP 41.01
    XLK_P 43.45 XLH_P 45.04 XAI_P_0 46.63 XAI_P_1 48.22
} {device $instance $x 67.015 up}

# early sequencer NMOS row, upside down
tapbar psd psc 0 73.05 41.56 73.65
rect mcon 0.2 73.265 41.36 73.435
foreach {instance x} {
    XO_NA 0 XO_NB 1.23 XO_C 2.46 XQ1A_NS 4.04 XQ1A_NL 5.27 XQ1A_C 7.35
    XQ1A_CN 8.58 XQ1A_CP 10.66 XQ1B_NS 12.74 XQ1B_NL 13.97 XQ1B_C 16.05
    XG_NA 17.28 XG_NB 18.51 XQ2A_NS 20.46 XQ2A_NL 21.69 XQ2A_C 23.77
    XQ2B_NS 25 XQ2B_NL 26.23 XQ2B_C 28.31 XA_NA 29.54 XA_NB 30.77
    XQ3A_NS 32.72 XQ3A_NL 33.95 XQ3A_C 39.03
} {device $instance $x 77.82 down}

# early sequencer PMOS row
tapbar nsd nsc 0 89.385 39.25 89.985
rect mcon 0.2 89.6 39.05 89.77
foreach {instance x} {
    XO_PA 0 XO_PB 1.59 XQ1A_PS 4.04 XQ1A_PL 5.63 XQ1B_PS 12.74 XQ1B_PL 14.33
    XG_PA 17.28 XG_PB 18.87 XQ2A_PS 20.46 XQ2A_PL 22.05 XQ2B_PS 25
    XQ2B_PL 26.59 XA_PA 29.54 XA_PB 31.13 XQ3A_PS 32.72 XQ3A_PL 34.31
} {device $instance $x 85.17 up}

# late sequencer NMOS row, upside down
tapbar psd psc 0 90.685 41.01 91.285
rect mcon 0.2 90.9 40.81 91.07
foreach {instance x} {
    XI5_N 2.31 XQ5B_C 3.54 XQ5B_NS 4.87 XQ5B_NL 6.1 XI6_N 11.54 XQ5A_C 12.77
    XQ5A_NS 14.9 XQ5A_NL 16.13 XI4_N 19.57 XQ4B_C 20.8 XQ4B_NS 22.03
    XQ4B_NL 23.26 XQ4A_C 25.34 XQ4A_NS 27.82 XQ4A_NL 29.05 XI3_N 31.49
    XQ3B_C 32.72 XQ3B_NS 35.2 XQ3B_NL 36.43
} {device $instance $x 94.195 down}

# late sequencer PMOS row
tapbar nsd nsc 0 105.08 41.01 105.68
rect mcon 0.2 105.295 40.81 105.465
foreach {instance x} {
    XI5_P 1.95 XQ5B_PS 4.15 XQ5B_PL 5.74 XI6_P 11.18 XQ5A_PS 14.18
    XQ5A_PL 15.77 XI4_P 19.21 XQ4B_PS 21.31 XQ4B_PL 22.9 XQ4A_PS 27.1
    XQ4A_PL 28.69 XI3_P 31.13 XQ3B_PS 34.48 XQ3B_PL 36.07
} {device $instance $x 101.545 up}

# n-wells
rect nwell -0.2 32.14 47.13 44.775
rect nwell -0.7 66.615 50.01 72.55
rect nwell -0.7 84.77 39.95 90.185
rect nwell -0.7 101.145 41.71 105.88

# The output stage's rails and PH carry the C1 plate current of three units,
# tens of mA for a few ns, so they run on 3 um metal2 tracks.

# VDD
rect metal2 -8.5 24.2 44.615 27.2
rect metal1 -9.7 43.475 46.43 44.675
rect metal3 -9.7 25.2 -6.7 44.575
widedrops 25.7 34.29 {
    2.615 18.395 26.115 33.835 36.275 38.715 41.155 42.735 44.315
}
via2 -8.2 25.7 2.9 2.9
via1 -8.2 44.075 2.9 1.1
via2 -8.2 44.075 2.9 1.1

# VDDL
rect metal2 -5.85 60.625 49.285 61.425
rect metal2 -5.85 83.47 39.225 84.27
rect metal2 -5.85 99.845 40.985 100.645
rect metal2 -5.55 74 36.54 74.3
rect metal2 -5.55 91.635 39.02 91.935
rect metal1 -6.3 71.75 49.31 72.35
rect metal1 -6.3 89.385 39.25 89.985
rect metal1 -6.3 105.08 41.01 105.68
rect metal3 -6.3 60.525 -4.8 105.88
drops metal1 61.025 67.265 {
    0.765 2.355 25.765 27.355 28.945 30.535 32.125 33.275 34.565 37.305 38.595
    40.185 41.335 42.625 44.215 47.395 48.985
}
drops metal3 74.15 76.41 {6.06 14.76 22.48 27.02 36.24}
drops metal1 83.87 85.42 {
    0.765 2.355 7.245 15.945 18.045 19.635 23.665 28.205 30.305 31.895 38.925
}
drops metal3 91.785 92.785 {8.39 17.42 24.05 29.84 38.72}
drops metal1 100.245 101.795 {
    2.715 10.355 11.945 18.385 19.975 24.515 30.305 31.895 40.685
}
via2 -5.55 61.025 1.4 0.7
via2 -5.55 83.87 1.4 0.7
via2 -5.55 100.245 1.4 0.7
via2 -5.55 74.15 1.4 0.28
via2 -5.55 91.785 1.4 0.28
via1 -5.55 72.05 1.4 0.5
via2 -5.55 72.05 1.4 0.5
via1 -5.55 89.685 1.4 0.5
via2 -5.55 89.685 1.4 0.5
via1 -5.55 105.38 1.4 0.5
via2 -5.55 105.38 1.4 0.5

# VSS
rect metal2 -3.2 0.3 40.195 3.3
rect metal2 -3.2 47.475 44.425 48.275
rect metal2 -3.2 79.02 38.685 79.82
rect metal2 -3.2 95.395 41.165 96.195
rect metal2 -2.9 88.735 37.08 89.035
rect metal2 -2.9 104.43 38.84 104.73
rect metal1 -4.4 20.2 41.83 21.4
rect metal1 -4.4 59.225 44.27 59.825
rect metal1 -4.4 73.05 41.56 73.65
rect metal1 -4.4 90.685 41.01 91.285
rect metal3 -4.4 1.3 -1.4 105.08
drops metal1 47.875 54.785 {
    0.585 1.815 3.045 3.835 5.125 5.915 7.205 25.585 28.045 29.275 30.505
    31.295 32.585 34.605 35.895 37.125 37.915 39.205 40.435 42.895 44.125
}
drops metal1 79.42 77.57 {1.815 6.705 15.405 19.095 23.125 27.665 31.355 38.385}
drops metal3 88.885 87.205 {6.6 15.3 23.02 27.56 36.78}
drops metal1 95.795 93.945 {
    2.895 10.535 12.125 18.565 20.155 24.695 30.485 32.075 40.865
}
drops metal3 104.58 103.58 {8.21 17.24 23.87 29.66 38.54}
straps 73.35 77.07 {
    2.605 3.395 7.495 7.935 16.195 16.635 23.915 24.355 28.455 28.895
}
straps 73.35 77.65 {8.725 10.015 10.805 12.095}
straps 73.35 76.07 {39.175 41.415}
straps 90.985 92.445 {3.685 4.225 12.915 14.255 32.865 34.555}
straps 90.985 93.445 {20.945 21.385 25.485 27.175}
widedrops 1.8 11.06 {2.435 18.215 25.935 33.655 35.735 37.815 39.895}
via2 -2.9 1.8 2.9 2.9
via2 -2.9 47.875 2.9 0.7
via2 -2.9 79.42 2.9 0.7
via2 -2.9 95.795 2.9 0.7
via2 -2.9 88.885 2.9 0.28
via2 -2.9 104.58 2.9 0.28
via1 -2.9 20.8 2.9 1.1
via2 -2.9 20.8 2.9 1.1
via1 -2.9 59.525 2.9 0.5
via2 -2.9 59.525 2.9 0.5
via1 -2.9 73.35 2.9 0.5
via2 -2.9 73.35 2.9 0.5
via1 -2.9 90.985 2.9 0.5
via2 -2.9 90.985 2.9 0.5

# CLK
rect metal2 2.525 51.34 33.895 51.54
rect metal2 3.425 65.16 45.885 65.36
drops metal3 51.44 55.945 {2.825 30.285 33.595}
drops metal3 65.26 68.89 {3.725 31.905}
drops metal3 65.26 68.47 {45.585}
spine 9.05 {51.44 65.26}

# GO
rect metal2 32.45 49.33 33.675 49.53
rect metal2 32.45 62.48 36.015 62.68
rect metal2 32.75 49.245 33.375 49.615
drops metal1 49.43 54.785 {33.375}
drops metal1 62.58 67.265 {35.715}
spine 32.75 {49.43 62.58}

# PH
rect metal2 38.805 3.6 40.985 6.6
rect metal2 40.065 27.5 45.405 30.5
widedrops 5.1 11.06 {39.105 40.685}
widedrops 29 34.29 {40.365 41.945 43.525 45.105}
spine 40.4 {5.1 29}

# S1G
rect metal2 1.345 6.985 4.15 7.185
rect metal2 1.525 30.885 4.15 31.085
rect metal2 3.405 30.8 3.85 31.17
drops metal1 7.085 11.06 {1.645}
drops metal1 30.985 34.29 {1.825 3.405}
spine 3.85 {7.085 30.985}

# SW1
rect metal2 32.15 6.985 33.165 7.185
rect metal2 32.15 30.885 33.345 31.085
rect metal2 32.45 6.9 32.865 7.27
rect metal2 32.45 30.8 33.045 31.17
drops metal1 7.085 11.06 {32.865}
drops metal1 30.985 34.29 {33.045}
spine 32.45 {7.085 30.985}

# SW2
rect metal2 34.2 6.985 35.245 7.185
rect metal2 34.2 30.885 35.785 31.085
rect metal2 34.5 6.9 34.945 7.27
drops metal1 7.085 11.06 {34.945}
drops metal1 30.985 34.29 {35.485}
spine 34.5 {7.085 30.985}

# SW3
rect metal2 36.725 6.985 41.5 7.185
rect metal2 37.625 30.885 41.5 31.085
drops metal1 7.085 11.06 {37.025}
drops metal1 30.985 34.29 {37.925}
spine 41.2 {7.085 30.985}

# OG
rect metal2 16.7 7.655 17.725 7.855
rect metal2 16.7 31.555 17.905 31.755
rect metal2 17 7.57 17.425 7.94
rect metal2 17 31.47 17.605 31.84
drops metal1 7.755 11.06 {17.425}
drops metal1 31.655 34.29 {17.605}
spine 17 {7.755 31.655}

# OGB
rect metal2 24.4 7.655 25.445 7.855
rect metal2 24.4 31.555 25.625 31.755
rect metal2 24.7 7.57 25.145 7.94
rect metal2 24.7 31.47 25.325 31.84
drops metal1 7.755 11.06 {25.145}
drops metal1 31.655 34.29 {25.325}
spine 24.7 {7.755 31.655}

# CLKB
rect metal2 29.765 48.66 41.745 48.86
rect metal2 31.385 61.81 36.235 62.01
rect metal2 31.7 48.575 31.94 48.945
rect metal2 31.685 61.725 31.7 62.095
rect metal3 31.79 48.76 32.09 57.525
rect metal3 31.45 48.51 32.09 49.01
drops metal1 48.76 54.785 {30.065}
drops metal3 48.76 55.945 {41.445}
drops metal1 61.91 67.265 {31.685}
drops metal3 61.91 69.05 {33.92}
drops metal3 61.91 68.47 {35.935}
spine 31.7 {48.76 61.91}

# LX
rect metal2 33.515 50 41.965 50.2
rect metal2 35.855 63.15 46.105 63.35
rect metal2 36.75 49.915 36.905 50.285
rect metal2 36.155 63.065 36.75 63.435
rect metal3 36.755 50.1 37.055 56.365
rect metal3 36.5 49.85 37.055 50.35
drops metal1 50.1 54.785 {33.815 41.665}
drops metal3 50.1 57.525 {35.25}
drops metal1 63.25 67.265 {36.155 45.805}
drops metal3 63.25 70.05 {37.95}
drops metal3 63.25 69.73 {39.965}
spine 36.75 {50.1 63.25}

# QB
rect metal2 1.295 50.67 40.515 50.87
rect metal2 1.835 63.82 44.295 64.02
drops metal3 50.77 55.945 {1.595 40.215}
drops metal1 50.77 54.785 {36.685}
drops metal3 50.77 58.525 {38.56}
drops metal3 63.92 68.89 {2.135 43.995}
drops metal1 63.92 67.265 {39.745}
drops metal3 63.92 71.05 {41.98}
spine 8.25 {50.77 63.92}

# LF
rect metal2 39.695 51.34 45.05 51.54
rect metal2 43.475 62.48 45.665 62.68
rect metal2 44.75 62.395 45.365 62.765
drops metal1 51.44 54.785 {39.995 41.225}
drops metal1 62.58 67.265 {43.775 45.365}
spine 44.75 {51.44 62.58}

# T
rect metal2 1.075 50 6.86 50.2
rect metal2 3.205 64.49 6.55 64.69
rect metal2 0.065 80.205 6.55 80.405
rect metal2 6.25 49.915 6.56 50.285
rect metal2 0.365 80.12 0.545 80.49
rect metal2 4.405 80.12 4.585 80.49
rect metal3 6.41 50.1 6.71 56.525
rect metal3 6 49.85 6.71 50.35
rect metal3 0.18 80.12 0.73 80.49
rect metal3 4.22 80.12 4.77 80.49
drops metal1 50.1 54.785 {1.375 2.605}
drops metal1 64.59 67.265 {3.505}
drops metal3 80.305 75.99 {0.365}
drops metal3 80.305 76.41 {4.405}
drops metal3 80.305 87.045 {0.545 4.585}
spine 6.25 {50.1 64.59 80.305}

# TM
rect metal2 3.85 52.01 4.78 52.21
rect metal2 1.615 63.15 4.45 63.35
rect metal2 4.15 51.925 4.48 52.295
rect metal2 3.945 63.065 4.15 63.435
rect metal3 4.33 52.11 4.63 57.525
rect metal3 3.9 51.86 4.63 52.36
drops metal1 63.25 67.265 {1.915 3.945}
spine 4.15 {52.11 63.25}

# MID1
rect metal2 3.885 82.885 13.585 83.085
rect metal2 4.185 82.8 4.365 83.17
rect metal2 13.105 82.8 13.285 83.17
rect metal1 4.025 82.825 4.525 83.145
rect metal3 12.92 82.8 13.47 83.17
drops metal1 82.985 77.57 {4.185}
drops metal1 82.985 78.095 {7.715}
drops metal3 82.985 76.41 {13.105}
drops metal1 82.985 85.42 {4.365}
drops metal3 82.985 87.045 {13.285}

# MID1N
rect metal2 4.325 80.875 9.67 81.075
drops metal1 80.975 77.57 {4.625 5.415}
drops metal1 80.975 78.095 {9.37}

# MID1P
rect metal2 4.505 82.215 11.75 82.415
drops metal1 82.315 78.095 {11.45}
drops metal1 82.315 85.42 {4.805 5.955}

# TAP1
rect metal2 20.7 49.33 26.895 49.53
rect metal2 20.7 62.48 27.435 62.68
rect metal2 12.585 80.875 21.305 81.075
rect metal2 12.885 80.79 13.065 81.16
rect metal2 17.645 80.79 17.825 81.16
rect metal2 20.825 80.79 21.005 81.16
rect metal3 20.675 76.41 20.975 80.975
rect metal3 20.675 80.725 21.25 81.225
rect metal3 20.855 80.975 21.155 87.045
rect metal1 12.725 80.815 13.225 81.135
rect metal3 17.46 80.79 18.01 81.16
rect metal3 20.64 80.79 21.19 81.16
drops metal3 49.43 55.945 {26.595}
drops metal3 62.58 68.89 {27.135}
drops metal1 80.975 77.57 {12.885}
drops metal1 80.975 78.095 {16.415}
drops metal3 80.975 75.99 {17.645}
drops metal1 80.975 85.42 {13.065}
drops metal3 80.975 87.045 {17.825}
spine 21 {49.43 62.58 80.975}

# TAP1N
rect metal2 13.025 80.205 14.415 80.405
drops metal1 80.305 77.57 {13.325 14.115}

# TAP1P
rect metal2 13.205 81.545 14.955 81.745
drops metal1 81.645 85.42 {13.505 14.655}

# MID2
rect metal2 20.305 81.545 25.845 81.745
rect metal2 20.605 81.46 20.785 81.83
rect metal2 25.365 81.46 25.545 81.83
rect metal1 20.445 81.485 20.945 81.805
rect metal3 25.18 81.46 25.73 81.83
drops metal1 81.645 77.57 {20.605}
drops metal1 81.645 78.095 {24.135}
drops metal3 81.645 76.41 {25.365}
drops metal1 81.645 85.42 {20.785}
drops metal3 81.645 87.045 {25.545}

# MID2N
rect metal2 20.745 80.205 22.135 80.405
drops metal1 80.305 77.57 {21.045 21.835}

# MID2P
rect metal2 20.925 82.885 22.675 83.085
drops metal1 82.985 85.42 {21.225 22.375}

# TAP2
rect metal2 24.845 80.875 33.565 81.075
rect metal2 25.145 80.79 25.325 81.16
rect metal2 29.905 80.79 30.085 81.16
rect metal2 33.085 80.79 33.265 81.16
rect metal1 24.985 80.815 25.485 81.135
rect metal3 29.72 80.79 30.27 81.16
rect metal3 32.9 80.79 33.45 81.16
drops metal1 80.975 77.57 {25.145}
drops metal1 80.975 78.095 {28.675}
drops metal3 80.975 75.15 {29.905}
drops metal3 80.975 76.41 {33.085}
drops metal1 80.975 85.42 {25.325}
drops metal3 80.975 87.885 {30.085}
drops metal3 80.975 87.045 {33.265}

# TAP2N
rect metal2 25.285 80.205 26.675 80.405
drops metal1 80.305 77.57 {25.585 26.375}

# TAP2P
rect metal2 25.465 82.215 27.215 82.415
drops metal1 82.315 85.42 {25.765 26.915}

# MID3
rect metal2 32.565 81.545 40.595 81.745
rect metal2 34.725 97.25 35.865 97.45
rect metal2 32.865 81.46 33.045 81.83
rect metal2 35.025 97.165 35.565 97.535
rect metal3 35.415 92.785 35.715 97.35
rect metal3 34.875 97.35 35.175 103.42
rect metal3 34.875 97.1 35.715 97.6
rect metal1 32.705 81.485 33.205 81.805
rect metal3 34.84 97.165 35.75 97.535
drops metal1 81.645 77.57 {32.865}
drops metal1 81.645 78.095 {40.295}
drops metal1 81.645 85.42 {33.045}
spine 35.25 {81.645 97.35}

# MID3N
rect metal2 33.005 80.205 34.395 80.405
drops metal1 80.305 77.57 {33.305 34.095}

# MID3P
rect metal2 33.185 82.885 34.935 83.085
drops metal1 82.985 85.42 {33.485 34.635}

# TAP3
rect metal2 27.345 96.58 35.645 96.78
rect metal2 27.645 96.495 28.185 96.865
rect metal2 31.675 96.495 31.855 96.865
rect metal2 34.805 96.495 35.345 96.865
rect metal3 27.46 96.495 28.37 96.865
rect metal3 31.49 96.495 32.04 96.865
drops metal3 96.68 92.785 {28.185 31.855}
drops metal1 96.68 94.47 {33.71}
drops metal1 96.68 93.945 {35.345}
drops metal3 96.68 103.42 {27.645 31.675}
drops metal1 96.68 101.795 {34.805}

# TAP3N
rect metal2 35.485 97.92 36.875 98.12
drops metal1 98.02 93.945 {35.785 36.575}

# TAP3P
rect metal2 34.945 98.59 36.695 98.79
drops metal1 98.69 101.795 {35.245 36.395}

# MID4
rect metal2 21.555 97.92 28.265 98.12
rect metal2 21.855 97.835 22.395 98.205
rect metal2 27.425 97.835 27.965 98.205
rect metal3 21.67 97.835 22.58 98.205
drops metal3 98.02 92.785 {22.395}
drops metal1 98.02 94.47 {26.33}
drops metal1 98.02 93.945 {27.965}
drops metal3 98.02 103.42 {21.855}
drops metal1 98.02 101.795 {27.425}

# MID4N
rect metal2 28.105 97.25 29.495 97.45
drops metal1 97.35 93.945 {28.405 29.195}

# MID4P
rect metal2 27.565 98.59 29.315 98.79
drops metal1 98.69 101.795 {27.865 29.015}

# TAP4
rect metal2 14.425 97.25 22.475 97.45
rect metal2 14.725 97.165 15.265 97.535
rect metal2 19.755 97.165 19.935 97.535
rect metal2 21.165 97.165 22.175 97.535
rect metal3 14.54 97.165 15.45 97.535
rect metal3 19.57 97.165 20.12 97.535
drops metal3 97.35 92.785 {15.265 19.935}
drops metal1 97.35 94.47 {21.165}
drops metal1 97.35 93.945 {22.175}
drops metal3 97.35 103.42 {14.725 19.755}
drops metal1 97.35 101.795 {21.635}

# TAP4N
rect metal2 22.315 98.59 23.705 98.79
drops metal1 98.69 93.945 {22.615 23.405}

# TAP4P
rect metal2 21.775 99.26 23.525 99.46
drops metal1 99.36 101.795 {22.075 23.225}

# MID5
rect metal2 4.395 96.58 15.345 96.78
rect metal2 4.695 96.495 5.235 96.865
rect metal2 11.725 96.495 11.905 96.865
rect metal2 14.505 96.495 15.045 96.865
rect metal3 4.51 96.495 5.42 96.865
rect metal3 11.54 96.495 12.09 96.865
drops metal3 96.68 92.785 {5.235 11.905}
drops metal1 96.68 94.47 {13.585}
drops metal1 96.68 93.945 {15.045}
drops metal3 96.68 103.42 {4.695 11.725}
drops metal1 96.68 101.795 {14.505}

# MID5N
rect metal2 15.185 97.92 16.575 98.12
drops metal1 98.02 93.945 {15.485 16.275}

# MID5P
rect metal2 14.645 98.59 16.395 98.79
drops metal1 98.69 101.795 {14.945 16.095}

# TAP5
rect metal2 2.195 97.25 5.315 97.45
rect metal2 2.495 97.165 2.675 97.535
rect metal2 3.955 97.165 5.015 97.535
rect metal3 2.31 97.165 2.86 97.535
drops metal3 97.35 92.785 {2.675}
drops metal1 97.35 94.47 {3.955}
drops metal1 97.35 93.945 {5.015}
drops metal3 97.35 103.42 {2.495}
drops metal1 97.35 101.795 {4.475}

# TAP5N
rect metal2 5.155 97.92 6.545 98.12
drops metal1 98.02 93.945 {5.455 6.245}

# TAP5P
rect metal2 4.615 98.59 6.365 98.79
drops metal1 98.69 101.795 {4.915 6.065}

# TAP3B
rect metal2 28.8 80.205 31.975 80.405
rect metal2 28.8 97.92 31.935 98.12
rect metal2 31.135 80.12 31.675 80.49
rect metal2 31.455 97.835 31.635 98.205
rect metal3 30.95 80.12 31.86 80.49
rect metal1 31.295 97.86 31.795 98.18
drops metal3 80.305 75.15 {31.135}
drops metal3 80.305 87.885 {31.675}
drops metal1 98.02 93.945 {31.635}
drops metal1 98.02 101.795 {31.455}
spine 29.1 {80.305 98.02}

# TAP4B
rect metal2 18.575 82.215 23.5 82.415
rect metal2 19.235 96.58 23.5 96.78
rect metal2 18.875 82.13 19.415 82.5
rect metal2 19.535 96.495 19.715 96.865
rect metal3 18.69 82.13 19.6 82.5
rect metal1 19.375 96.52 19.875 96.84
drops metal3 82.315 75.99 {18.875}
drops metal3 82.315 87.045 {19.415}
drops metal1 96.68 93.945 {19.715}
drops metal1 96.68 101.795 {19.535}
spine 23.2 {82.315 96.68}

# TAP5B
rect metal2 1.295 82.215 3.8 82.415
rect metal2 1.975 96.58 3.8 96.78
rect metal2 1.595 82.13 2.135 82.5
rect metal2 2.275 96.495 2.455 96.865
rect metal3 1.41 82.13 2.32 82.5
rect metal1 2.115 96.52 2.615 96.84
drops metal3 82.315 75.99 {1.595}
drops metal3 82.315 87.045 {2.135}
drops metal1 96.68 93.945 {2.455}
drops metal1 96.68 101.795 {2.275}
spine 3.5 {82.315 96.68}

# LATE4
rect metal2 12.45 48.66 25.665 48.86
rect metal2 12.45 61.81 25.845 62.01
rect metal2 11.205 97.25 13.05 97.45
rect metal2 11.505 97.165 11.685 97.535
rect metal1 11.345 97.19 11.845 97.51
drops metal3 48.76 55.945 {25.365}
drops metal3 61.91 68.89 {25.545}
drops metal1 97.35 93.945 {11.685}
drops metal1 97.35 101.795 {11.505}
spine 12.75 {48.76 61.91 97.35}

# LATE4B
rect metal2 21.95 50 28.125 50.2
rect metal2 21.95 63.15 29.025 63.35
drops metal1 50.1 54.785 {25.145}
drops metal3 50.1 55.945 {27.825}
drops metal1 63.25 67.265 {25.325}
drops metal3 63.25 68.89 {28.725}
spine 22.25 {50.1 63.25}

# S1N
rect metal2 0.065 49.33 7.7 49.53
rect metal2 0.245 62.48 7.7 62.68
rect metal2 -0.155 81.545 7.7 81.745
rect metal2 0.145 81.46 0.325 81.83
rect metal1 -0.015 81.485 0.485 81.805
drops metal3 49.43 56.365 {0.365}
drops metal3 62.58 69.73 {0.545}
drops metal1 81.645 77.57 {0.145}
drops metal1 81.645 78.095 {3}
drops metal1 81.645 85.42 {0.325 1.915}
spine 7.4 {49.43 62.58 81.645}

# S1M
rect metal2 0.285 80.875 1.675 81.075
drops metal1 80.975 77.57 {0.585 1.375}

# S1P
rect metal2 1.74 7.655 5.6 7.855
rect metal2 2.71 31.555 5.6 31.755
rect metal2 -0.155 48.66 5.6 48.86
rect metal2 0.025 61.81 5.6 62.01
drops metal3 7.755 14.8 {2.04}
drops metal3 31.655 39.075 {3.01}
drops metal1 48.76 54.785 {0.145}
drops metal1 61.91 67.265 {0.325}
spine 5.3 {7.755 31.655 48.76 61.91}

# SWP
rect metal2 32.96 7.655 39.7 7.855
rect metal2 33.14 31.555 39.7 31.755
rect metal2 39.1 49.33 44.205 49.53
rect metal2 39.1 61.81 49.065 62.01
rect metal2 29.385 82.215 39.7 82.415
rect metal2 29.685 82.13 29.865 82.5
rect metal1 29.525 82.155 30.025 82.475
drops metal3 7.755 13.8 {33.26}
drops metal3 7.755 12.8 {35.34 37.42}
drops metal3 31.655 41.075 {33.44}
drops metal3 31.655 37.075 {35.88 38.32}
drops metal3 49.43 56.525 {42.675 43.905}
drops metal3 61.91 70.05 {47.175 48.765}
drops metal1 82.315 77.57 {29.685}
drops metal1 82.315 85.42 {29.865 31.455}
spine 39.4 {7.755 31.655 49.43 61.91 82.315}

# AM
rect metal2 29.825 81.545 31.215 81.745
drops metal1 81.645 77.57 {30.125 30.915}

# PHP
rect metal2 39.99 8.325 49.9 8.525
rect metal2 42.83 30.885 49.9 31.085
rect metal2 42.155 50.67 49.9 50.87
rect metal2 46.655 62.48 49.9 62.68
drops metal3 8.425 19.8 {40.29}
drops metal3 30.985 43.075 {43.13}
drops metal1 50.77 54.785 {42.455 43.685}
drops metal1 62.58 67.265 {46.955 48.545}
spine 49.6 {8.425 30.985 50.77 62.58}

# OGP
rect metal2 15.9 6.985 18.12 7.185
rect metal2 15.9 30.885 18.3 31.085
rect metal2 15.9 81.545 19.495 81.745
rect metal2 17.425 81.46 17.605 81.83
rect metal1 17.265 81.485 17.765 81.805
drops metal3 7.085 13.8 {17.82}
drops metal3 30.985 39.075 {18}
drops metal1 81.645 77.57 {17.425}
drops metal1 81.645 85.42 {17.605 19.195}
spine 16.2 {7.085 30.985 81.645}

# GM
rect metal2 17.565 80.205 18.955 80.405
drops metal1 80.305 77.57 {17.865 18.655}

# OBN
rect metal2 22.75 52.01 29.355 52.21
rect metal2 22.75 64.49 30.615 64.69
drops metal1 52.11 54.785 {26.375}
drops metal3 52.11 56.365 {29.055}
drops metal1 64.59 67.265 {26.915 28.505}
drops metal3 64.59 69.73 {30.315}
spine 23.05 {52.11 64.59}

# BM
rect metal2 26.515 53.35 27.905 53.55
drops metal1 53.45 54.785 {26.815 27.605}

# OBP
rect metal2 23.6 6.985 25.84 7.185
rect metal2 23.6 30.885 26.02 31.085
rect metal2 23.6 52.68 29.135 52.88
rect metal2 23.6 65.83 30.395 66.03
drops metal3 7.085 12.8 {25.54}
drops metal3 30.985 37.075 {25.72}
drops metal1 52.78 54.785 {28.835}
drops metal1 65.93 67.265 {30.095}
spine 23.9 {7.085 30.985 52.78 65.93}

# ports
foreach {net layer x y} {
    VDD metal3 -8.2 44.075
    VDDL metal3 -5.55 105.38
    VSS metal3 -2.9 104.58
    CLK metal4 9.05 65.26
    GO metal4 32.75 62.58
    PH metal4 40.4 29
    S1G metal4 3.85 30.985
    SW1 metal4 32.45 30.985
    SW2 metal4 34.5 30.985
    SW3 metal4 41.2 30.985
    OG metal4 17 31.655
    OGB metal4 24.7 31.655
} {
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c $layer
    port make
}

select top cell
gds write ../pump_driver.gds
quit -noprompt
