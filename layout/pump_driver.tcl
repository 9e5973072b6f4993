# Writes the layout of pump_driver: device rows over shared metal2 channels, from the kit's generators

set here [file dirname [file normalize [info script]]]
set schematic [file join $here .. design pump_driver.spice]

# The sequencer is folded into two pairs of rows, the early stages running
# left to right and the late ones right to left, so the chain turns at the
# third pair of stages and each gate that combines an early and a late tap
# sits between them. The n row of a pair is drawn upside down below its p
# row and the two share one channel, so a chain node stays inside its pair.
# A "|" starts a column that both rows of a pair share.

# rows from the bottom: name, tap (type, contact, net), n-well net, upside down, devices
set rows {
    {out_n mvpsd mvpsc VSS {} 0 {XS1_N @OG XOG_N @LATE XOB_N @SWP XW1_N XW2_N XW3_N XPH_N}}
    {out_p mvnsd mvnsc VDD VDD 0 {XS1_P @OG XOG_P @LATE XOB_P @SWP XW1_P XW2_P XW3_P XPH_P}}
    {logic_n psd psc VSS {} 0 {XOI_N XT_NA XT_NB XT_C XT_CT @LATE XI7_N XB_NA XB_NB XBI_N
        XCI_N XCI_C XLT_N XLX_CN XLI_N XQB_CN XLK_N XLH_N @SWP XAI_N}}
    {logic_p nsd nsc VDDL VDDL 0 {XOI_P XT_PA XT_PB @LATE XI7_P XB_PA XB_PB XBI_P
        XCI_P XCI_CP XLT_P XLX_CP XLI_P XQB_CP XLK_P XLH_P @SWP XAI_P}}
    {early_n psd psc VSS {} 1 {XO_NA XO_NB XO_C | XQ1A_NS XQ1A_NL XQ1A_C XQ1A_CN XQ1A_CP |
        XQ1B_NS XQ1B_NL XQ1B_C | XG_NA XG_NB | XQ2A_NS XQ2A_NL XQ2A_C |
        XQ2B_NS XQ2B_NL XQ2B_C | XA_NA XA_NB | XQ3A_NS XQ3A_NL XQ3A_C}}
    {early_p nsd nsc VDDL VDDL 0 {XO_PA XO_PB | XQ1A_PS XQ1A_PL | XQ1B_PS XQ1B_PL |
        XG_PA XG_PB | XQ2A_PS XQ2A_PL | XQ2B_PS XQ2B_PL | XA_PA XA_PB |
        XQ3A_PS XQ3A_PL}}
    {late_n psd psc VSS {} 1 {XI5_N | XQ5B_C XQ5B_NS XQ5B_NL | XI6_N | XQ5A_C XQ5A_NS XQ5A_NL |
        XI4_N | XQ4B_C XQ4B_NS XQ4B_NL | XQ4A_C XQ4A_NS XQ4A_NL | XI3_N |
        XQ3B_C XQ3B_NS XQ3B_NL}}
    {late_p nsd nsc VDDL VDDL 0 {XI5_P | XQ5B_PS XQ5B_PL | XI6_P | XQ5A_PS XQ5A_PL |
        XI4_P | XQ4B_PS XQ4B_PL | XQ4A_PS XQ4A_PL | XI3_P | XQ3B_PS XQ3B_PL}}
}
set fold {early_n late_n}

# The late stages run right to left, so their devices stand at the right of
# each column. Gates below the sequencer that take one of its outputs start
# under it, at the column named after the mark (@).
set flushright {late_n late_p}
set marks {OG {early_n 3} LATE {early_n 5} SWP {early_n 7}}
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

# device extents, measured once a size from a copy drawn out of the way
set extent [dict create]
proc measure {model finger l drawn} {
    global extent
    set key [list $model $finger $l $drawn]
    if {![dict exists $extent $key]} {
        box values 0 [um -500] 0 [um -500]
        magic::gencell sky130::$model measured w $finger l $l nf $drawn guard 0 topc 1 botc 0
        select cell measured
        lassign [box values] x1 y1 x2 y2
        delete
        select clear
        dict set extent $key [list [magic::i2u $x1] [magic::i2u $x2]]
    }
    return [dict get $extent $key]
}

# channel of each row, shared by an upside-down row and the row above it
set previous ""
foreach row $rows {
    lassign $row name tapdiff tapcontact tapnet wellnet flip
    dict set flipped $name $flip
    if {$previous ne "" && [dict get $flipped $previous]} {
        dict set channelof $name $previous
        dict set paired $name 1
        dict set paired $previous 1
    } else {
        dict set channelof $name $name
        dict set paired $name $flip
    }
    set previous $name
}

# placement along each row, column by column
set placed [dict create]
set markof [dict create]
foreach row $rows {
    lassign $row name tapdiff tapcontact tapnet wellnet flip names
    set highvoltage [string match out_* $name]
    set spacing [expr {$highvoltage ? 1.0 : 0.5}]
    set column 0
    set x 0.0
    foreach device $names {
        if {$device eq "|"} {
            dict set width $name $column $x
            incr column
            set x 0.0
            continue
        }
        if {[string match @* $device]} {
            dict set width $name $column $x
            incr column
            set x 0.0
            dict set markof $name $column [string range $device 1 end]
            continue
        }
        lassign [dict get $devices $device] drain gate source body model w l nf
        set drawn $nf
        set copies 1

        # At 0.15 um length the kit's generator alternates the gate contacts of
        # a multi-finger device top and bottom, so such fingers are drawn as
        # separate devices in parallel.
        if {$nf > 1 && $l < 0.26} {
            set copies $nf
            set drawn 1
        }
        set finger [expr {$w / $nf}]
        for {set copy 0} {$copy < $copies} {incr copy} {
            set instance [expr {$copies > 1 ? "${device}_$copy" : $device}]
            lassign [measure $model $finger $l $drawn] lo hi
            dict lappend placed $name [list $instance $device $model $finger $l $drawn $column $x $lo $hi]
            set x [expr {$x + $hi + $spacing}]
        }
    }
    dict set width $name $column $x
}

# column starts, the wider row of a pair setting each column
proc partner {name} {
    global channelof
    dict for {other channel} $channelof {
        if {$other ne $name && ($channel eq $name || [dict get $channelof $name] eq $other)} {return $other}
    }
    return $name
}
foreach row $rows {
    lassign $row name
    if {[dict exists $markof $name]} continue
    set highvoltage [string match out_* $name]
    set other [partner $name]
    set x [expr {$highvoltage ? 1.5 : 0.0}]
    for {set column 0} {[dict exists $width $name $column]} {incr column} {
        dict set start $name $column $x
        set widest [dict get $width $name $column]
        if {[dict exists $width $other $column]} {
            set widest [expr {max($widest, [dict get $width $other $column])}]
        }
        dict set columnwidth $name $column $widest
        set x [expr {$x + $widest}]
    }
}

# the last columns of the fold stand one above the other
set ends [lmap name $fold {dict get $start $name [expr {[dict size [dict get $start $name]] - 1}]}]
set shift [expr {[lindex $ends 0] - [lindex $ends 1]}]
set shifted [lindex $fold [expr {$shift > 0 ? 1 : 0}]]
foreach name [list $shifted {*}[lmap {r c} $channelof {expr {$c eq $shifted && $r ne $shifted ? $r : [continue]}}]] {
    dict for {column x} [dict get $start $name] {
        dict set start $name $column [expr {$x + abs($shift)}]
    }
}

# marked columns start at their sequencer column, or right after the last
foreach row $rows {
    lassign $row name
    if {![dict exists $markof $name]} continue
    set x [expr {[string match out_* $name] ? 1.5 : 0.0}]
    for {set column 0} {[dict exists $width $name $column]} {incr column} {
        if {[dict exists $markof $name $column]} {
            lassign [dict get $marks [dict get $markof $name $column]] row at
            set x [expr {max($x, [dict get $start $row $at])}]
        }
        dict set start $name $column $x
        dict set columnwidth $name $column [dict get $width $name $column]
        set x [expr {$x + [dict get $width $name $column]}]
    }
}

# A MOS load in an upside-down row turns its gate contact to the channel
# and takes its source and drain down to the row's ground rail.
proc capmode {name device} {
    global devices flipped supplies
    lassign [dict get $devices $device] drain gate source body model
    return [expr {[dict get $flipped $name] && [string match *nfet* $model]
        && $drain eq "VSS" && $source eq "VSS" && $gate ni $supplies}]
}

# terminals, and the lift from diffusion edge to gate via row
set terminals [list]
foreach row $rows {
    lassign $row name
    set padtop 0.0
    foreach place [dict get $placed $name] {
        lassign $place instance device model finger l drawn column x lo hi
        if {[capmode $name $device]} continue
        set pmos [string match *pfet* $model]
        set padtop [expr {max($padtop, $finger + ($pmos ? 0.32 : 0.275) + 0.165)}]
    }
    dict set gatelift $name [expr {$padtop + 0.55}]
    set right 0.0
    dict set outer $name [list]
    foreach place [dict get $placed $name] {
        lassign $place instance device model finger l drawn column x lo hi
        lassign [dict get $devices $device] drain gate source
        set x [expr {[dict get $start $name $column] + $x}]
        if {$name in $flushright} {
            set x [expr {$x + [dict get $columnwidth $name $column] - [dict get $width $name $column]}]
        }
        set center [expr {$x + ($lo + $hi) / 2.0}]
        set pitch [expr {$l + 0.29}]
        set right [expr {max($right, $x + $hi)}]

        # source and drain contacts alternate, drain first
        set cap [capmode $name $device]
        for {set contact 0} {$contact <= $drawn} {incr contact} {
            set cx [expr {$center + ($contact - $drawn / 2.0) * $pitch}]
            lappend terminals [list $name [expr {$cap ? "rail" : "sd"}] [expr {$contact % 2 ? $source : $drain}] $cx]
            dict set fingerof $name $cx $finger
        }

        # In a pair a gate on a supply goes to its own track on the gate side.
        set gx [expr {$drawn % 2 ? $center : $center + $pitch / 2.0}]
        if {$cap} {
            lappend terminals [list $name gatem1 $gate $gx]
        } elseif {[dict get $paired $name] && $gate in $supplies} {
            lappend terminals [list $name outer $gate $gx]
            if {$gate ni [dict get $outer $name]} {dict lappend outer $name $gate}
        } else {
            lappend terminals [list $name gate $gate $gx]
        }
        dict lappend origins $name [list $instance $model $finger $l $drawn $x $center $pitch $gx $cap]
    }
    dict set rightend $name $right
}

# nets of each channel, supplies first
set channels [dict create]
set netsof [dict create]
foreach terminal $terminals {
    lassign $terminal name kind net
    if {$kind in {outer rail}} continue
    set channel [dict get $channelof $name]
    if {![dict exists $netsof $channel] || $net ni [dict get $netsof $channel]} {
        dict lappend netsof $channel $net
    }
}
dict for {channel nets} $netsof {
    set nets [concat [lmap net $supplies {expr {$net in $nets ? $net : [continue]}}] \
        [lmap net $nets {expr {$net in $supplies ? [continue] : $net}}]]
    dict set netsof $channel $nets
    foreach net $nets {dict lappend channels $net $channel}
}

# In a shared channel a drop from the lower row and one from the upper row
# that would touch need the lower net's track below the upper one's. Drops
# of one net that nearly meet are bridged on their track.
set below [dict create]
set bridges [list]
proc layer {kind} {
    return [expr {$kind in {sd gatem1} ? "metal1" : "metal3"}]
}
foreach lower [lmap t $terminals {expr {[dict get $flipped [lindex $t 0]] && [lindex $t 1] ni {outer rail} ? $t : [continue]}}] {
    lassign $lower name kind net x
    foreach upper $terminals {
        lassign $upper uname ukind unet ux
        if {$uname eq $name || [dict get $channelof $uname] ne $name || [layer $ukind] ne [layer $kind]} continue
        set clearance [expr {[layer $kind] eq "metal1" ? 0.46 : 0.7}]
        set distance [expr {abs($x - $ux)}]
        if {$distance >= $clearance} continue
        if {$net ne $unet} {
            set waits [expr {[dict exists $below $name $unet] ? [dict get $below $name $unet] : {}}]
            dict set below $name $unet [lsort -unique [concat $waits $net]]
        } elseif {$distance > 0.01} {
            lappend bridges [list $name $kind $net [expr {min($x, $ux)}] [expr {max($x, $ux)}]]
        }
    }
}

# A supply that only the upper row of a pair uses takes the top track.
set topmost [dict create]
foreach net $supplies {
    foreach channel [expr {[dict exists $channels $net] ? [dict get $channels $net] : {}}] {
        if {![dict get $flipped $channel]} continue
        set users [lsort -unique [lmap t $terminals {expr {[lindex $t 2] eq $net && [lindex $t 1] ni {outer rail} && [dict get $channelof [lindex $t 0]] eq $channel ? [lindex $t 0] : [continue]}}]]
        if {$channel ni $users} {dict lappend topmost $channel $net}
    }
}

# supply spines, left of the rows
set spinex [dict create]
set x -1.0
set last 0.0
foreach net $supplies {
    set half [expr {max([spine_width $net], 0.37) / 2.0}]
    set x [expr {$x - $last - $half - 0.4}]
    dict set spinex $net $x
    set last $half
}

# span of a net in one channel, spines included
proc span {channel net} {
    global terminals spinex spines channelof
    set xs [list]
    foreach t $terminals {
        lassign $t name kind tnet x
        if {$kind ni {outer rail} && $tnet eq $net && [dict get $channelof $name] eq $channel} {lappend xs $x}
    }
    if {[dict exists $spinex $net]} {lappend xs [dict get $spinex $net]}
    if {[dict exists $spines $net]} {lappend xs [dict get $spines $net]}
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}

# Tracks are filled from the channel's bottom, a supply or wide net alone
# on its track, signals sharing one where their spans leave 0.5 um. A net
# takes a track only once every net that must pass below it has one. Below
# a row standing on its channel, nets with a spine take the lowest signal
# tracks, which no gate drop of the row crosses.
proc pack {} {
    global netsof track supplies below topmost spines flipped
    set track [dict create]
    set height [dict create]
    dict for {channel nets} $netsof {
        set left $nets
        set lanes [list]
        while {[llength $left]} {
            set ready [list]
            foreach net $left {
                set waiting 0
                if {[dict exists $below $channel $net]} {
                    foreach other [dict get $below $channel $net] {
                        if {![dict exists $track $channel $other]} {set waiting 1}
                    }
                }
                if {!$waiting} {lappend ready $net}
            }
            if {![llength $ready]} {error "tracks of $channel cannot be ordered: $left"}
            set signals [lmap net $left {expr {$net in $supplies ? [continue] : $net}}]
            if {[dict exists $topmost $channel] && [llength $signals]} {
                set ready [lmap net $ready {expr {$net in [dict get $topmost $channel] ? [continue] : $net}}]
            }
            set wide [lmap net $ready {expr {$net in $supplies || [track_width $channel $net] > 0.2 ? $net : [continue]}}]
            if {[llength $wide]} {
                set lane [list [track_width $channel [lindex $wide 0]] [lrange $wide 0 0]]
            } else {
                set spans [lmap net $ready {list $net {*}[span $channel $net]}]
                if {![dict get $flipped $channel]} {
                    set landing [lmap item $spans {expr {[dict exists $spines [lindex $item 0]] ? $item : [continue]}}]
                    if {[llength $landing]} {set spans $landing}
                }
                set end -1e9
                set chosen [list]
                foreach item [lsort -real -index 1 $spans] {
                    lassign $item net x1 x2
                    if {$x1 > $end + 0.5} {
                        lappend chosen $net
                        set end $x2
                    }
                }
                set lane [list 0.2 $chosen]
            }
            lappend lanes $lane
            foreach net [lindex $lane 1] {
                dict set track $channel $net {}
                set left [lsearch -all -inline -exact -not $left $net]
            }
        }
        set y 0.0
        set last 0.0
        foreach lane $lanes {
            lassign $lane width nets
            set half [expr {max($width, 0.37) / 2.0}]
            set y [expr {$y + $last + $half + 0.3}]
            foreach net $nets {dict set track $channel $net [list $y $width]}
            set last $half
        }
        dict set height $channel [expr {$y + $last}]
    }
    return $height
}

# Signal spines run on metal4 near the middle of their terminals, where no
# gate drop passes the landing stack in any channel the spine lands in.
# Moving a spine changes the packing, so the two are repeated until no
# spine moves.
proc spine_clear {x net} {
    global spines channels track terminals channelof flipped extentof
    lassign [dict get $extentof $net] low high
    dict for {other ox} $spines {
        lassign [dict get $extentof $other] olow ohigh
        if {$other ne $net && abs($x - $ox) < 0.8 && $olow <= $high && $ohigh >= $low} {return 0}
    }

    # A drop of the spine's own net within 0.35 um joins its landing stack,
    # which then reaches further.
    foreach channel [dict get $channels $net] {
        set y [lindex [dict get $track $channel $net] 0]
        set clearance 0.8
        foreach terminal $terminals {
            lassign $terminal row kind gate gx
            if {$kind eq "gate" && $gate eq $net && [dict get $channelof $row] eq $channel && abs($x - $gx) < 0.35} {
                set clearance 1.15
            }
        }
        foreach terminal $terminals {
            lassign $terminal row kind gate gx
            if {$kind ne "gate" || [dict get $channelof $row] ne $channel} continue
            if {abs($x - $gx) >= $clearance || ($gate eq $net && abs($x - $gx) < 0.35)} continue
            set gy [lindex [dict get $track $channel $gate] 0]
            if {[dict get $flipped $row] ? $gy > $y - 0.8 : $gy < $y + 0.8} {return 0}
        }
    }
    return 1
}

# Each spine goes where it adds the least track, a shared channel's track
# counting three times, among the places that are clear.
set order [list]
foreach row $rows {
    set channel [dict get $channelof [lindex $row 0]]
    if {$channel ni $order} {lappend order $channel}
}
set spines [dict create]
set extentof [dict create]
set candidates [dict create]
set rightmost [tcl::mathfunc::max {*}[dict values $rightend]]
dict for {net names} $channels {
    if {$net in $supplies || [llength $names] < 2} continue
    set indices [lmap channel $names {lsearch $order $channel}]
    dict set extentof $net [list [tcl::mathfunc::min {*}$indices] [tcl::mathfunc::max {*}$indices]]
    set spans [list]
    foreach channel $names {
        set xs [lmap t $terminals {expr {[lindex $t 2] eq $net && [lindex $t 1] ni {outer rail} && [dict get $channelof [lindex $t 0]] eq $channel ? [lindex $t 3] : [continue]}}]
        lappend spans [list [expr {[dict get $flipped $channel] ? 3 : 1}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set costs [list]
    for {set x 0.5} {$x < $rightmost + 8.0} {set x [expr {$x + 0.05}]} {
        set cost 0.0
        foreach span $spans {
            lassign $span weight low high
            set cost [expr {$cost + $weight * max(0.0, $low - $x, $x - $high)}]
        }
        lappend costs [list [format %.2f $x] $cost]
    }
    set costs [lsort -real -index 1 $costs]
    dict set candidates $net [lmap c $costs {lindex $c 0}]
    dict set spines $net [lindex $costs 0 0]
}
for {set round 0} {$round < 60} {incr round} {
    set height [pack]
    set moved 0
    dict for {net x} $spines {
        if {[spine_clear $x $net]} continue
        foreach candidate [dict get $candidates $net] {
            if {[spine_clear $candidate $net]} {
                dict set spines $net $candidate
                break
            }
        }
        set moved 1
    }
    if {!$moved} break
}
if {$moved} {error "spines did not settle"}

# rows from the bottom
set ystart 0.0
set wells [list]
set previous ""
set outertrack [dict create]
foreach row $rows {
    lassign $row name tapdiff tapcontact tapnet wellnet flip
    set highvoltage [string match out_* $name]
    set channel [dict get $channelof $name]
    set lift [dict get $gatelift $name]
    set outernets [dict get $outer $name]

    # An upside-down row has its tap, gate-side tracks and gate vias below
    # the devices and its channel above.
    if {$flip} {
        set tapy [expr {$ystart + 0.5}]
        set level $tapy
        foreach net $outernets {
            set level [expr {$level + 0.8}]
            dict set outertrack $name $net $level
        }
        set gatevia [expr {$level + 1.0}]
        set diffedge [expr {$gatevia + $lift}]
        set channelbottom [expr {$diffedge + 0.9}]
    } elseif {$channel ne $name} {
        set diffedge [expr {[dict get $channeltop $channel] + 0.9}]
        set gatevia [expr {$diffedge + $lift}]
        set level $gatevia
        foreach net $outernets {
            set level [expr {$level + 1.0}]
            dict set outertrack $name $net $level
        }
        set tapy [expr {$level + ([llength $outernets] ? 0.8 : 1.0)}]
    } else {
        set channelbottom $ystart
        set diffedge [expr {$ystart + [dict get $height $channel] + ($highvoltage ? 2.2 : 0.9)}]
        set gatevia [expr {$diffedge + $lift}]
        set tapy [expr {$gatevia + 1.0}]
    }
    if {$channel eq $name} {
        dict for {net place} [dict get $track $channel] {
            dict set track $channel $net [list [expr {$channelbottom + [lindex $place 0]}] [lindex $place 1]]
        }
        dict set channeltop $channel [expr {$channelbottom + [dict get $height $channel]}]
    }
    dict set heights $name [list $diffedge $gatevia]

    # devices, gates up, or down in an upside-down row
    foreach origin [dict get $origins $name] {
        lassign $origin instance model finger l drawn x center pitch gx cap
        set pmos [string match *pfet* $model]
        set gatepad [expr {$pmos ? 0.32 : 0.275}]
        if {$cap} {
            set bottom [expr {$diffedge - $finger}]
            box values [um $x] [um [expr {$bottom - 0.13}]] [um $x] [um [expr {$bottom - 0.13}]]
            magic::gencell sky130::$model $instance w $finger l $l nf $drawn \
                guard 0 topc 1 botc 0
            set pady [expr {$diffedge + $gatepad}]
            rect metal1 [expr {$center - 0.115}] [expr {$pady - 0.115}] \
                [expr {$center + 0.115}] [expr {$pady + 0.115}]
            dict set gatevias $name $gx $pady
            continue
        } elseif {$flip} {
            set bottom [expr {$diffedge - $finger}]
            box values [um $x] [um [expr {$bottom - 0.44}]] [um $x] [um [expr {$bottom - 0.44}]]
            magic::gencell sky130::$model $instance w $finger l $l nf $drawn \
                guard 0 topc 0 botc 1
            set pady [expr {$bottom - $gatepad}]
        } else {
            box values [um $x] [um [expr {$diffedge - ($pmos ? 0.31 : 0.13)}]] \
                [um $x] [um [expr {$diffedge - ($pmos ? 0.31 : 0.13)}]]
            magic::gencell sky130::$model $instance w $finger l $l nf $drawn \
                guard 0 topc 1 botc 0
            set pady [expr {$diffedge + $finger + $gatepad}]
        }

        # gate contacts strapped on metal1 and lifted to a via stack just
        # past the pad
        set first [expr {$center - ($drawn - 1) / 2.0 * $pitch}]
        set lastpad [expr {$center + ($drawn - 1) / 2.0 * $pitch}]
        rect metal1 [expr {$first - 0.115}] [expr {$pady - 0.115}] \
            [expr {$lastpad + 0.115}] [expr {$pady + 0.115}]
        set via [expr {$flip ? $pady - 0.715 : $pady + 0.715}]
        rect metal1 [expr {$gx - 0.115}] [expr {min($pady, $via)}] [expr {$gx + 0.115}] [expr {max($pady, $via)}]
        via1 $gx $via
        via2 $gx $via
        dict set gatevias $name $gx $via
    }
    set rowright [dict get $rightend $name]
    set diffbottom $diffedge

    # tap and rail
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
    dict set railat $name $tapy
    set box [list [expr {$left - 0.7}] $wellbottom [expr {$right + 0.7}] $welltop]
    if {$wellnet ne "" && $wellnet eq $previous} {
        lset wells end [concat [lindex $wells end] [list $box]]
    } elseif {$wellnet ne ""} {
        lappend wells [list $box]
    }
    set previous $wellnet
    set ystart [expr {$tapy + $railwidth / 2.0 + ($highvoltage ? 2.5 : 0.5)}]
}

# n-wells, one for each run of rows on the same supply
foreach boxes $wells {
    set x1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $boxes {lindex $b 3}]]
    rect nwell $x1 $y1 $x2 $y2
}

# terminal drops
foreach terminal $terminals {
    lassign $terminal name kind net tx
    lassign [dict get $heights $name] diffedge
    set flip [dict get $flipped $name]
    if {$kind in {gate gatem1 outer}} {set gatevia [dict get $gatevias $name $tx]}
    if {$kind eq "rail"} {
        set bottom [expr {$diffedge - [dict get $fingerof $name $tx] + 0.25}]
        rect metal1 [expr {$tx - 0.115}] [dict get $railat $name] [expr {$tx + 0.115}] $bottom
        continue
    }
    if {$kind eq "outer"} {
        set y [dict get $outertrack $name $net]
        rect metal3 [expr {$tx - 0.15}] [expr {min($y, $gatevia)}] [expr {$tx + 0.15}] [expr {max($y, $gatevia)}]
        via2 $tx $y
        continue
    }
    lassign [dict get $track [dict get $channelof $name] $net] y width
    if {$kind eq "gatem1"} {
        rect metal1 [expr {$tx - 0.115}] [expr {min($y, $gatevia)}] [expr {$tx + 0.115}] [expr {max($y, $gatevia)}]
        via1 $tx $y
    } elseif {$kind eq "sd"} {
        set drop [expr {[string match out_* $name] && $width > 1 ? 0.4 : 0.23}]
        set ty [expr {$flip ? $diffedge - 0.25 : $diffedge + 0.25}]
        rect metal1 [expr {$tx - $drop/2}] [expr {min($y, $ty)}] [expr {$tx + $drop/2}] [expr {max($y, $ty)}]
        via1 $tx $y $drop [expr {$width > 1 ? $width - 0.2 : 0.26}]
    } else {
        rect metal3 [expr {$tx - 0.15}] [expr {min($y, $gatevia)}] [expr {$tx + 0.15}] [expr {max($y, $gatevia)}]

        # a drop that lands on its own spine's stack joins the stack instead
        if {[dict exists $spines $net] && abs($tx - [dict get $spines $net]) < 0.35} {
            set sx [dict get $spines $net]
            rect metal3 [expr {min($tx - 0.15, $sx - 0.25)}] [expr {$y - 0.25}] \
                [expr {max($tx + 0.15, $sx + 0.25)}] [expr {$y + 0.25}]
        } else {
            via2 $tx $y
        }
    }
}

# drops of one net from both rows of a pair, joined where they nearly meet
foreach bridge $bridges {
    lassign $bridge channel kind net x1 x2
    set y [lindex [dict get $track $channel $net] 0]
    set layer [layer $kind]
    set half [expr {$layer eq "metal1" ? 0.16 : 0.185}]
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

# tracks, from the spine or the leftmost terminal to the rightmost
dict for {channel nets} $track {
    dict for {net place} $nets {
        lassign $place y width
        lassign [span $channel $net] x1 x2
        rect metal2 $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}]

        # via pads close together on a narrow track are joined
        set pads [lmap t $terminals {expr {[lindex $t 2] eq $net && [lindex $t 1] ni {outer rail} && [dict get $channelof [lindex $t 0]] eq $channel ? [lindex $t 3] : [continue]}}]
        if {[dict exists $spines $net]} {lappend pads [dict get $spines $net]}
        set pads [lsort -real $pads]
        foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
            if {$width < 0.37 && $b - $a < 0.7} {
                rect metal2 $a [expr {$y - 0.185}] $b [expr {$y + 0.185}]
            }
        }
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

# gate-side supply tracks of the pairs
dict for {name nets} $outertrack {
    dict for {net y} $nets {
        set xs [lmap t $terminals {expr {[lindex $t 0] eq $name && [lindex $t 1] eq "outer" && [lindex $t 2] eq $net ? [lindex $t 3] : [continue]}}]
        set sx [dict get $spinex $net]
        rect metal2 $sx [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.15}]
        via2 $sx $y [expr {[spine_width $net] - 0.1}] 0.28
        dict lappend reach $net $y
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
