# Writes the layout of pump_driver: device rows over routing channels, from the kit's generators
#
# Every row of devices has a channel of horizontal metal2 tracks below it, one
# track a net. Source and drain contacts drop to their tracks on metal1, gates
# rise on metal1 to a via stack and drop to their tracks on metal3. A net used
# in more than one channel is joined by a vertical metal4 spine over the rows,
# the supplies by wide metal3 spines left of them. Sizes and nets are read from the schematic, so the table below only
# orders the devices.

set here [file dirname [file normalize [info script]]]
set schematic [file join $here .. design pump_driver.spice]

# rows from the bottom: name, tap (type, contact, net), n-well net, devices
set rows {
    {out_n mvpsd mvpsc VSS {} {XPH_N XS1_N XW1_N XW2_N XW3_N XOG_N XOB_N}}
    {out_p mvnsd mvnsc VDD VDD {XPH_P XS1_P XW1_P XW2_P XW3_P XOG_P XOB_P}}
    {logic_n psd psc VSS {} {XCI_N XCI_C XLT_N XLI_N XLK_N XLH_N XT_NA XT_NB XT_C
        XI3_N XI4_N XI5_N XI2_N XI6_N XI7_N XO_NA XO_NB XOI_N XA_NA XA_NB XAI_N
        XG_NA XG_NB XB_NA XB_NB XBI_N}}
    {logic_p nsd nsc VDDL VDDL {XCI_P XLT_P XLI_P XLK_P XLH_P XT_PA XT_PB
        XI3_P XI4_P XI5_P XI2_P XI6_P XI7_P XO_PA XO_PB XOI_P XA_PA XA_PB XAI_P
        XG_PA XG_PB XB_PA XB_PB XBI_P}}
    {chain_p nsd nsc VDDL VDDL {XQ1A_PS XQ1A_PL XQ1B_PS XQ1B_PL XQ2A_PS XQ2A_PL
        XQ2B_PS XQ2B_PL XQ3A_PS XQ3A_PL XQ3B_PS XQ3B_PL XQ4A_PS XQ4A_PL
        XQ4B_PS XQ4B_PL XQ5A_PS XQ5A_PL XQ5B_PS XQ5B_PL}}
    {chain_n psd psc VSS {} {XQ1A_NS XQ1A_NL XQ1A_C XQ1A_CN XQ1A_CP XQ1B_NS
        XQ1B_NL XQ1B_C XQ2A_NS XQ2A_NL XQ2A_C XQ2B_NS XQ2B_NL XQ2B_C XQ3A_NS
        XQ3A_NL XQ3A_C XQ3B_NS XQ3B_NL XQ3B_C XQ4A_NS XQ4A_NL XQ4A_C XQ4B_NS
        XQ4B_NL XQ4B_C XQ5A_NS XQ5A_NL XQ5A_C XQ5B_NS XQ5B_NL XQ5B_C}}
}
set ports {VDD VDDL VSS CLK GO PH S1G SW1 SW2 SW3 OG OGB}
set supplies {VSS VDDL VDD}

# The output stage's rails and PH carry the C1 plate current of three units,
# tens of mA for a few ns, so they get 3 um of metal.
proc track_width {row net} {
    if {[string match out_* $row] && $net in {VSS VDD PH}} {return 3.0}
    if {$net in {VSS VDDL VDD}} {return 0.8}
    return 0.2
}
proc spine_width {net} {
    if {$net in {VSS VDD}} {return 3.0}
    if {$net in {VDDL PH}} {return 1.5}
    return 0.3
}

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
    set w [expr {max($w, 0.26)}]
    set h [expr {max($h, 0.26)}]
    centered metal1 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    centered metal2 $x $y [expr {$w + 0.06}] [expr {$h + 0.06}]
    centered via1 $x $y $w $h
}
proc via2 {x y {w 0.28} {h 0.28}} {
    set w [expr {max($w, 0.28)}]
    set h [expr {max($h, 0.28)}]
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

# schematic devices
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
    dict set devices [lindex $fields 0] [list {*}[lrange $fields 1 5] \
        [dict get $sizes w] [dict get $sizes l] [dict get $sizes nf]]
}
close $handle

box values 0 0 0 0
load pump_driver
snap internal

# placement and channel tracks
set gap 0.5
set ystart 0.0
set terminals [list]
set rowinfo [dict create]
foreach row $rows {
    lassign $row name tapdiff tapcontact tapnet wellnet names
    set highvoltage [string match out_* $name]

    # nets of this channel, supplies first
    set nets [list]
    foreach device $names {
        lassign [dict get $devices $device] drain gate source
        foreach net [list $drain $gate $source] {
            if {$net ni $nets} {lappend nets $net}
        }
    }
    set nets [concat [lmap net $supplies {expr {$net in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $supplies ? [continue] : $net}}]]

    # one track a net
    set y $ystart
    set last 0.0
    foreach net $nets {
        set width [track_width $name $net]
        set half [expr {max($width, 0.37) / 2.0}]
        set y [expr {$y + $last + $half + 0.3}]
        dict set track $name $net [list $y $width]
        set last $half
    }
    set channeltop [expr {$y + $last}]

    # devices stand on one line above the channel, gates up
    set diffbottom [expr {$channeltop + ($highvoltage ? 2.2 : 0.9)}]
    set padtop 0.0
    foreach device $names {
        lassign [dict get $devices $device] drain gate source body model w l nf
        set finger [expr {$w / $nf}]
        set pmos [string match *pfet* $model]
        set padtop [expr {max($padtop, $diffbottom + $finger + ($pmos ? 0.32 : 0.275) + 0.165)}]
    }
    set gatevia [expr {$padtop + 0.55}]
    set x [expr {$highvoltage ? 1.5 : 0.0}]
    foreach device $names {
        lassign [dict get $devices $device] drain gate source body model w l nf
        set pmos [string match *pfet* $model]
        set gatepad [expr {$pmos ? 0.32 : 0.275}]
        set finger [expr {$w / $nf}]
        set drawn $nf
        set copies 1

        # At 0.15 um length the kit's generator alternates the gate contacts of
        # a multi-finger device top and bottom, so such fingers are drawn as
        # separate devices in parallel.
        if {$nf > 1 && $l < 0.26} {
            set copies $nf
            set drawn 1
        }
        for {set copy 0} {$copy < $copies} {incr copy} {
            set instance [expr {$copies > 1 ? "${device}_$copy" : $device}]
            box values [um $x] [um [expr {$diffbottom - ($pmos ? 0.31 : 0.13)}]] \
                [um $x] [um [expr {$diffbottom - ($pmos ? 0.31 : 0.13)}]]
            magic::gencell sky130::$model $instance w $finger l $l nf $drawn \
                guard 0 topc 1 botc 0
            select cell $instance
            lassign [box values] x1 y1 x2 y2
            select clear
            set center [expr {[magic::i2u [expr {$x1 + $x2}]] / 2.0}]
            set x [expr {[magic::i2u $x2] + ($highvoltage ? 1.0 : $gap)}]
            set pitch [expr {$l + 0.29}]

            # source and drain contacts alternate, drain first
            for {set contact 0} {$contact <= $drawn} {incr contact} {
                set cx [expr {$center + ($contact - $drawn / 2.0) * $pitch}]
                lappend terminals [list $name sd [expr {$contact % 2 ? $source : $drain}] \
                    $cx $diffbottom]
            }

            # gate contacts strapped on metal1 and lifted to the via row
            set pady [expr {$diffbottom + $finger + $gatepad}]
            set first [expr {$center - ($drawn - 1) / 2.0 * $pitch}]
            set lastpad [expr {$center + ($drawn - 1) / 2.0 * $pitch}]
            rect metal1 [expr {$first - 0.115}] [expr {$pady - 0.115}] \
                [expr {$lastpad + 0.115}] [expr {$pady + 0.115}]
            set gx [expr {$drawn % 2 ? $center : $center + $pitch / 2.0}]
            rect metal1 [expr {$gx - 0.115}] $pady [expr {$gx + 0.115}] $gatevia
            via1 $gx $gatevia
            via2 $gx $gatevia
            lappend terminals [list $name gate $gate $gx $gatevia]
        }
    }
    set rowright [expr {$x - ($highvoltage ? 1.0 : $gap)}]

    # tap and rail above the row
    set tapy [expr {$gatevia + 1.0}]
    set railwidth [expr {$highvoltage ? 1.2 : 0.6}]
    if {$highvoltage} {
        set left 0.5
        set right [expr {$rowright + 1.0}]
        set bottom [expr {$diffbottom - 1.2}]
        set outleft [expr {$left - 0.3}]
        set outright [expr {$right + 0.3}]
        tapbar $tapdiff $tapcontact $outleft [expr {$tapy - 0.3}] $outright [expr {$tapy + 0.3}]
        tapbar $tapdiff $tapcontact $outleft [expr {$bottom - 0.3}] $outright [expr {$bottom + 0.3}]
        tapbar $tapdiff $tapcontact [expr {$left - 0.3}] [expr {$bottom - 0.3}] \
            [expr {$left + 0.3}] [expr {$tapy + 0.3}]
        tapbar $tapdiff $tapcontact [expr {$right - 0.3}] [expr {$bottom - 0.3}] \
            [expr {$right + 0.3}] [expr {$tapy + 0.3}]
        set wellbottom [expr {$bottom - 0.7}]
        set welltop [expr {$tapy + 0.7}]
    } else {
        set left 0.0
        set right $rowright
        tapbar $tapdiff $tapcontact $left [expr {$tapy - 0.3}] $right [expr {$tapy + 0.3}]
        set wellbottom [expr {$diffbottom - 0.4}]
        set welltop [expr {$tapy + 0.5}]
    }
    rect mcon [expr {$left + 0.2}] [expr {$tapy - 0.085}] [expr {$right - 0.2}] [expr {$tapy + 0.085}]
    dict set rail $name [list $tapnet $tapy $railwidth $right]
    if {$wellnet ne ""} {
        dict lappend wells $wellnet [list [expr {$left - 0.7}] $wellbottom [expr {$right + 0.7}] $welltop]
    }
    set ystart [expr {$tapy + $railwidth / 2.0 + ($highvoltage ? 2.5 : 0.5)}]
}

# n-wells, one a supply
dict for {net boxes} $wells {
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    rect nwell $x1 $y1 $x2 $y2
}

# supply spines, left of the rows
set channels [dict create]
dict for {name nets} $track {
    foreach net [dict keys $nets] {dict lappend channels $net $name}
}
set spinex [dict create]
set x -1.0
set last 0.0
foreach net $supplies {
    set half [expr {max([spine_width $net], 0.37) / 2.0}]
    set x [expr {$x - $last - $half - 0.4}]
    dict set spinex $net $x
    set last $half
}

# Signal spines run on metal4 over the rows, near the middle of their
# terminals, at the first place where no gate drop of another net passes the
# landing stack in any channel the spine lands in.
proc spine_clear {x net} {
    global spines channels track terminals
    dict for {other ox} $spines {
        if {abs($x - $ox) < 0.8} {return 0}
    }
    foreach name [dict get $channels $net] {
        set y [lindex [dict get $track $name $net] 0]
        foreach terminal $terminals {
            lassign $terminal row kind gate gx
            if {$row ne $name || $kind ne "gate"} continue
            if {abs($x - $gx) < 0.8 && [lindex [dict get $track $row $gate] 0] < $y + 0.8} {return 0}
        }
    }
    return 1
}
set spines [dict create]
dict for {net names} $channels {
    if {$net in $supplies || [llength $names] < 2} continue
    set xs [lmap t $terminals {expr {[lindex $t 2] eq $net ? [lindex $t 3] : [continue]}}]
    set start [expr {round(([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) * 50) / 100.0}]
    for {set step 0} {$step < 1000} {incr step} {
        set right [expr {$start + $step * 0.05}]
        set left [expr {$start - $step * 0.05}]
        if {[spine_clear $right $net]} {dict set spines $net $right; break}
        if {$left > 0 && [spine_clear $left $net]} {dict set spines $net $left; break}
    }
}

# terminal drops
foreach terminal $terminals {
    lassign $terminal name kind net tx ty
    lassign [dict get $track $name $net] y width
    if {$kind eq "sd"} {
        set drop [expr {[string match out_* $name] && $width > 1 ? 0.4 : 0.23}]
        rect metal1 [expr {$tx - $drop/2}] $y [expr {$tx + $drop/2}] [expr {$ty + 0.25}]
        via1 $tx $y $drop [expr {$width > 1 ? $width - 0.2 : 0.26}]
    } else {
        rect metal3 [expr {$tx - 0.15}] $y [expr {$tx + 0.15}] $ty
        via2 $tx $y
    }
}

# tracks, from the spine or the leftmost terminal to the rightmost
dict for {name nets} $track {
    dict for {net place} $nets {
        lassign $place y width
        set xs [lmap t $terminals {expr {[lindex $t 0] eq $name && [lindex $t 2] eq $net ? [lindex $t 3] : [continue]}}]
        if {[dict exists $spinex $net]} {lappend xs [dict get $spinex $net]}
        if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect metal2 $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}]
        if {[dict exists $spinex $net]} {
            set sx [dict get $spinex $net]
            set sw [spine_width $net]
            via2 $sx $y [expr {$sw - 0.1}] [expr {$width - 0.1}]
            dict lappend reach $net $y
        }
        if {[dict exists $spines $net]} {
            set sx [dict get $spines $net]
            via2 $sx $y
            via3 $sx $y
            dict lappend reach $net $y
        }
    }
}

# rails join their supply spines
dict for {name place} $rail {
    lassign $place net y width right
    set sx [dict get $spinex $net]
    set sw [spine_width $net]
    rect metal1 [expr {$sx - $sw/2}] [expr {$y - $width/2}] $right [expr {$y + $width/2}]
    via1 $sx $y [expr {$sw - 0.1}] [expr {$width - 0.1}]
    via2 $sx $y [expr {$sw - 0.1}] [expr {$width - 0.1}]
    dict lappend reach $net $y
}

# spines
dict for {net x} $spinex {
    set ys [dict get $reach $net]
    set half [expr {[spine_width $net] / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
}
dict for {net x} $spines {
    set ys [dict get $reach $net]
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# port labels, on the spine or else on the track
foreach net $ports {
    if {[dict exists $spinex $net]} {
        set x [dict get $spinex $net]
        set y [tcl::mathfunc::max {*}[dict get $reach $net]]
        set layer metal3
    } elseif {[dict exists $spines $net]} {
        set x [dict get $spines $net]
        set y [tcl::mathfunc::max {*}[dict get $reach $net]]
        set layer metal4
    } else {
        dict for {name nets} $track {
            if {[dict exists $nets $net]} {set y [lindex [dict get $nets $net] 0]; break}
        }
        set xs [lmap t $terminals {expr {[lindex $t 2] eq $net ? [lindex $t 3] : [continue]}}]
        set x [tcl::mathfunc::min {*}$xs]
        set layer metal2
    }
    area [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $net c $layer
    port make
}

select top cell
gds write ../pump_driver.gds
quit -noprompt
