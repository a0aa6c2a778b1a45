# Switch cores hplp45 and hplp90, the polarity swap and the bias driver

set cells {hplp45 hplp90}
set swap cross180
set driver bias_driver
set out_dir build/layout

# Kit generator geometry
set finger_pitch 0.48
set bar_pitch 0.83
set head 1.9
set ring_inset 0.265
set mim_side_max 30.0

# Drawing rules of this layout
set band 1.0
set band_gap 0.4
set bus_gap 0.4
set well_gap 1.4
set well_margin 1.2
set track_pitch 0.8
set mim_gap 1.5
set pad_width 8.0

# Kit generator geometry of a one-finger device, from its centre
set strip_offset 0.22
set gate_head {nfet 0.275 pfet 0.32}
set ring_offset 0.79

# Drawing rules of the swap
set swap_bar 22.0
set bank_gap 3.0
set bleed_bars 3
set jumper 2.4
set swap_pad 4.0
set pad_gap 3.0
set neck 1.0

# Drawing rules of the driver
set column_pitch 3.6
set leg 1.3
set stage_gap 1.6
set rail_width 0.5

# Read the instance lines of a subcircuit
proc read_devices {path} {
    set file [open $path]
    set text [string map {"\n+" " "} [read $file]]
    close $file
    set devices {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        set model [lsearch -glob $words sky130_fd_pr__*]
        if {![string match -nocase x* [lindex $words 0]] || $model < 0} continue
        set device [dict create name [lindex $words 0] model [lindex $words $model] \
            nodes [lrange $words 1 [expr {$model - 1}]]]
        foreach pair [lrange $words [expr {$model + 1}] end] {
            lassign [split $pair =] key value
            dict set device [string tolower $key] $value
        }
        lappend devices $device
    }
    return $devices
}

proc pick {devices key pattern} {
    lmap device $devices {expr {[string match -nocase $pattern [dict get $device $key]] ? $device : [continue]}}
}

# Net between two switches in series
proc shared_node {first second} {
    lassign [dict get $first nodes] drain - source
    lassign [dict get $second nodes] drain2 - source2
    set shared [lmap net [list $drain $source] {expr {$net in [list $drain2 $source2] ? $net : [continue]}}]
    if {[llength $shared] != 1} {error "[dict get $first name] and [dict get $second name] share no single node"}
    return [lindex $shared 0]
}

proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# Set the box in um, mirrored about the centre line on the p side
proc at {x1 y1 x2 y2} {
    if {$::side < 0} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc draw {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {text layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $text c $layer
}

# Draw a metal1 line with a via1 onto each metal2 track listed
# A riser half a grid step off the grid can round to 0.255 um, which leaves no room for a via1 cut,
# so each via is laid from the rounded left edge at its full width.
proc riser {x y1 y2 {tracks {}}} {
    draw metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    set left [on_grid [expr {$x - 0.13}]]
    foreach y $tracks {
        draw metal1 $left [expr {$y - 0.16}] [expr {$left + 0.26}] [expr {$y + 0.16}]
        draw via1 $left [expr {$y - 0.13}] [expr {$left + 0.26}] [expr {$y + 0.13}]
    }
}

proc contact {x y} {
    draw viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc generate {device name args} {
    box values 0 0 0 0
    magic::gencell sky130::$device $name {*}$args
}

# Place a generated cell by its lower left corner, flipped on the p side
proc place {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set width [expr {($x2 - $x1) / 200.0}]
    set height [expr {($y2 - $y1) / 200.0}]
    if {$::side < 0} {
        sideways
        move to [on_grid [expr {-$x - $width}]]um [on_grid $y]um
    } else {
        move to [on_grid $x]um [on_grid $y]um
    }
    select clear
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

proc guard_ring {x1 y1 x2 y2 settings} {
    set x [expr {($x1 + $x2) / 2}]
    set y [expr {($y1 + $y2) / 2}]
    at $x $y $x $y
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] [dict merge $sky130::ruleset $settings]
}

# Lay buses over a row of switches, drain left and source right of each, a shared node on one bus
proc switch_buses {placed first_x last_x} {
    global bus_gap
    set buses {}
    foreach switch $placed {
        lassign [dict get $switch nodes] drain gate source body
        lassign [dict get $switch box] x1 y1 x2 y2
        set centre [expr {($x1 + $x2) / 2}]
        if {$buses eq ""} {
            lappend buses [list $drain $first_x [expr {$centre - $bus_gap / 2}]]
        } elseif {[lindex $buses end 0] eq $drain} {
            lset buses end 2 [expr {$centre - $bus_gap / 2}]
        } else {
            set middle [expr {($previous + $x1) / 2}]
            lset buses end 2 [expr {$middle - $bus_gap / 2}]
            lappend buses [list $drain [expr {$middle + $bus_gap / 2}] [expr {$centre - $bus_gap / 2}]]
        }
        lappend buses [list $source [expr {$centre + $bus_gap / 2}] {}]
        set previous $x2
    }
    lset buses end 2 $last_x
    return $buses
}

# Wire a switch into its buses and bring its gate and body to their channel tracks
#
# Finger bands take drain and source in turn, each with via2 into its own bus. The inner strips go
# to the left bus and the two end strips with the rest to the right one; flip swaps the buses, the
# gate riser and the body tap, so that a flipped switch is the mirror image of one that is not.
proc wire_switch {switch buses track {flip 0}} {
    global finger_pitch band band_gap bus_gap ring_inset
    lassign [dict get $switch nodes] drain gate source body
    lassign [dict get $switch box] x1 y1 x2 y2
    set nf [dict get $switch nf]
    set finger [dict get $switch finger]
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    set first [expr {$cx - $nf / 2.0 * $finger_pitch}]
    set last [expr {$cx + $nf / 2.0 * $finger_pitch}]
    set bands [expr {int(($finger - 0.12 + $band_gap) / ($band + $band_gap))}]
    set y0 [expr {$cy - ($bands * ($band + $band_gap) - $band_gap) / 2}]
    set drain_bus [lsearch -inline -real -index 2 $buses [expr {$cx - $bus_gap / 2}]]
    set source_bus [lsearch -inline -real -index 1 $buses [expr {$cx + $bus_gap / 2}]]
    for {set i 0} {$i < $bands} {incr i} {
        set yb1 [expr {$y0 + $i * ($band + $band_gap)}]
        set yb2 [expr {$yb1 + $band}]
        draw metal2 [expr {$first - 0.13}] $yb1 [expr {$last + 0.13}] $yb2
        for {set k [expr {1 - $i % 2}]} {$k <= $nf} {incr k 2} {
            set strip [expr {$first + $k * $finger_pitch}]
            draw metal1 [expr {$strip - 0.13}] $yb1 [expr {$strip + 0.13}] $yb2
            draw via1 [expr {$strip - 0.13}] [expr {$yb1 + 0.03}] [expr {$strip + 0.13}] [expr {$yb2 - 0.03}]
        }
        if {($i % 2 == 0) != $flip} {
            set vx1 [expr {max($first - 0.13, [lindex $drain_bus 1]) + 0.1}]
            set vx2 [expr {$cx - $bus_gap / 2 - 0.1}]
        } else {
            set vx1 [expr {$cx + $bus_gap / 2 + 0.1}]
            set vx2 [expr {min($last + 0.13, [lindex $source_bus 2]) - 0.1}]
        }
        draw via2 $vx1 [expr {$yb1 + 0.05}] $vx2 [expr {$yb2 - 0.05}]
    }

    # Gate bars
    # Below l = 0.26 the generator alternates the gate contacts top and bottom, so a poly bar
    # joins the fingers at the bottom and metal1 bars join the contacts, which are too small alone.
    set yg [expr {$cy - $finger / 2}]
    draw poly [expr {$first + 0.5 * $finger_pitch - 0.165}] [expr {$yg - 0.44}] \
        [expr {$last - 0.5 * $finger_pitch + 0.165}] [expr {$yg - 0.11}]
    draw metal1 [expr {$first + 0.5 * $finger_pitch - 0.145}] [expr {$yg - 0.39}] \
        [expr {$last - 1.5 * $finger_pitch + 0.145}] [expr {$yg - 0.16}]
    draw metal1 [expr {$first + 1.5 * $finger_pitch - 0.145}] [expr {$yg + $finger + 0.16}] \
        [expr {$last - 0.5 * $finger_pitch + 0.145}] [expr {$yg + $finger + 0.39}]
    set quarter [expr {($flip ? -1 : 1) * ($x2 - $x1) / 4}]
    set xg [expr {$cx - $quarter}]
    riser $xg [expr {[dict get $track $gate] - 0.16}] [expr {$yg - 0.2}] [dict get $track $gate]
    tag $gate metal1 [expr {$xg - 0.13}] [expr {$yg - 1.0}] [expr {$xg + 0.13}] [expr {$yg - 0.8}]

    # Body tap out to the bottom edge
    set xb [expr {$cx + $quarter}]
    contact $xb [expr {$y1 + $ring_inset}]
    riser $xb 0 [expr {$y1 + $ring_inset + 0.145}] [dict get $track $body]
    tag $body metal1 [expr {$xb - 0.13}] 0 [expr {$xb + 0.13}] 0.4
    return [dict create $gate $xg $body $xb]
}

proc draw_cell {cell} {
    global finger_pitch bar_pitch head ring_inset mim_side_max
    global band band_gap bus_gap well_gap well_margin track_pitch mim_gap pad_width out_dir side
    set devices [read_devices circuits/$cell.spice]
    load $cell
    set control_pins {}
    set line_end 0
    set straps {}
    set y_channel 2.0
    set y_control 0

    foreach {suffix side} {n 1 p -1} {
        set own [pick $devices name *_$suffix]

        # Switches, series pair first so that they share T
        set switches {}
        foreach role {ss1 ss2 sp1 sp2} {
            set switch [lindex [pick $own name x${role}_$suffix] 0]
            if {$switch eq ""} {error "$cell: no x${role}_$suffix in the schematic"}
            if {[dict get $switch l] != 0.15} {error "$cell: [dict get $switch name] is not at l = 0.15"}
            lappend switches [dict replace $switch finger [expr {[dict get $switch w] / double([dict get $switch nf])}]]
        }

        # Feeds in switch order, then bleeds and the well feed
        set feeds [dict create]
        foreach resistor [pick $own model *res_high_po*] {
            if {[dict get $resistor w] != 0.35} {error "$cell: [dict get $resistor name] is not 0.35 um wide"}
            lassign [dict get $resistor nodes] a b substrate
            if {[string match *_$suffix $a]} {lassign [list $a $b] target control} else {lassign [list $b $a] target control}
            dict set feeds $target [dict replace $resistor target $target control $control]
        }

        # Mid-node bleed of the shunt stack, drawn apart from the banks
        set mid [shared_node [lindex $switches 2] [lindex $switches 3]]
        if {![dict exists $feeds $mid]} {error "$cell: no bleed on the shunt mid node $mid"}
        set bleed [dict get $feeds $mid]
        dict unset feeds $mid
        set ordered {}
        foreach switch $switches {
            lassign [dict get $switch nodes] drain gate source body
            foreach net [list $gate $body] {
                lappend ordered [dict get $feeds $net]
                dict unset feeds $net
            }
        }
        lappend ordered {*}[dict values $feeds]

        # One channel track per feed
        set track [dict create]
        foreach resistor $ordered {
            dict set track [dict get $resistor target] [expr {$y_channel + [dict size $track] * $track_pitch + 0.2}]
        }
        set y_bank [expr {$y_channel + [dict size $track] * $track_pitch + 1.2}]

        # Resistor banks, one per length
        # A feed longer than a switch is drawn as an odd number of bars in series, so that it still
        # ends at the bottom of its bank.
        set longest [expr {[tcl::mathfunc::max {*}[lmap switch $switches {dict get $switch finger}]] + 2.5}]
        set lengths [lsort -unique -real -decreasing [lmap resistor $ordered {dict get $resistor l}]]
        set feed_x [dict create]
        set x 3.0
        foreach length $lengths {
            set group [pick $ordered l $length]
            set bars [expr {int(ceil($length / $longest))}]
            if {$bars % 2 == 0} {incr bars}
            set count [expr {$bars * [llength $group]}]
            set name xbank[lsearch $lengths $length]_$suffix
            generate sky130_fd_pr__res_high_po_0p35 $name w 0.35 l [format %.2f [expr {$length / $bars}]] nx $count
            lassign [place $name $x $y_bank] x1 y1 x2 y2
            set y_control [expr {max($y_control, $y2 + 0.6)}]
            set left [expr {($x1 + $x2 - ($count - 1) * $bar_pitch) / 2}]
            set bar 0
            foreach resistor $group {
                set xs {}
                for {set i 0} {$i < $bars} {incr i} {lappend xs [expr {$left + ($bar + $i) * $bar_pitch}]}
                for {set i 0} {$i < $bars - 1} {incr i} {
                    set y [expr {$i % 2 ? $y2 - $head : $y1 + $head}]
                    draw metal1 [lindex $xs $i] [expr {$y - 0.2}] [lindex $xs $i+1] [expr {$y + 0.2}]
                }
                lappend control_pins [list $side [dict get $resistor control] [lindex $xs 0] [expr {$y2 - $head}]]
                set net [dict get $resistor target]
                riser [lindex $xs end] [expr {[dict get $track $net] - 0.16}] [expr {$y1 + $head}] [dict get $track $net]
                dict set feed_x $net [lindex $xs end]
                incr bar $bars
            }

            # Tie the bank ring to the substrate
            contact [expr {$x1 + $ring_inset}] [expr {$y2 - $ring_inset}]
            lappend control_pins [list $side $substrate [expr {$x1 + $ring_inset}] [expr {$y2 - $ring_inset - 0.145}]]
            set x [expr {$x2 + 1.0}]
        }

        # Switches in the deep n-well, each in its own p-well
        set well_x1 [expr {$x + 2.0}]
        set x [expr {$well_x1 + $well_margin}]
        set y_switch [expr {$y_bank + $well_margin}]
        set switch_top 0
        set placed {}
        foreach switch $switches {
            set name [dict get $switch name]
            generate sky130_fd_pr__nfet_01v8 $name w [dict get $switch finger] l 0.15 nf [dict get $switch nf]
            set box [place $name $x $y_switch]
            lappend placed [dict replace $switch box $box]
            set x [expr {[lindex $box 2] + $well_gap}]
            set switch_top [expr {max([lindex $box 3], $switch_top)}]
        }
        set well [list $well_x1 $y_bank [expr {$x - $well_gap + $well_margin}] [expr {$switch_top + $well_margin}]]
        lassign $well well_x1 well_y1 well_x2 well_y2
        set y_band [expr {$well_y2 + 1.0}]

        set buses [switch_buses $placed $well_x1 $well_x2]

        set target_x [dict create]
        foreach switch $placed {
            set target_x [dict merge $target_x [wire_switch $switch $buses $track]]
        }

        # Deep n-well, n-tap ring and p-well holes
        guard_ring [expr {$well_x1 + 0.315}] [expr {$well_y1 + 0.315}] [expr {$well_x2 - 0.315}] [expr {$well_y2 - 0.315}] \
            {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.63}
        foreach switch $placed {
            at {*}[dict get $switch box]
            erase nwell
        }
        draw dnwell {*}$well

        # Well tap out to the bottom edge
        set well_net [lindex [lmap net [dict keys $feeds] {expr {[lsearch -index 0 $buses $net] < 0 ? $net : [continue]}}] 0]
        set xd [expr {([lindex $placed 1 end 2] + [lindex $placed 2 end 0]) / 2}]
        contact $xd [expr {$well_y1 + 0.315}]
        riser $xd 0 [expr {$well_y1 + 0.46}] [dict get $track $well_net]
        tag $well_net metal1 [expr {$xd - 0.13}] 0 [expr {$xd + 0.13}] 0.4
        dict set target_x $well_net $xd

        # Top-plate nets in bus order
        set mims [pick $own model *cap_mim*]
        set bottom [lindex [dict get [lindex $mims 0] nodes] 1]
        set plates {}
        foreach bus $buses {
            set net [lindex $bus 0]
            if {[llength [pick $mims nodes "$net *"]] && $net ni $plates} {lappend plates $net}
        }

        # Bus stacks
        # Plate buses stop their metal3 short of the T band and go on in metal4. The first bus of a
        # bled node reaches down to its channel track.
        foreach bus $buses {
            lassign $bus net bx1 bx2
            set low $y_switch
            if {[dict exists $track $net] && ![dict exists $target_x $net]} {
                set y [dict get $track $net]
                set low [expr {$y - 0.3}]
                set bx [expr {($bx1 + $bx2) / 2}]
                draw via2 [expr {$bx - 0.5}] [expr {$y - 0.15}] [expr {$bx + 0.5}] [expr {$y + 0.15}]
                dict set target_x $net $bx
            }
            if {$net in $plates} {
                draw metal3 $bx1 $low $bx2 [expr {$y_band - 0.4}]
                draw metal4 $bx1 $y_switch $bx2 $y_band
                draw via3 [expr {$bx1 + 0.2}] [expr {$y_switch + 0.2}] [expr {$bx2 - 0.2}] [expr {$y_band - 0.6}]
                dict set plate_bus $net [list $bx1 $bx2]
            } elseif {$net eq $bottom} {
                draw metal3 $bx1 $low $bx2 [expr {$y_band + 1.0}]
            } else {
                draw metal3 $bx1 $low $bx2 [expr {$switch_top - 0.5}]
                tag $net metal3 $bx1 [expr {$y_switch + 1.0}] $bx2 [expr {$y_switch + 2.0}]
            }
        }
        lassign [lsearch -inline -index 0 $buses $bottom] net bx1 bx2
        tag $bottom metal3 $bx1 [expr {$y_switch + 1.0}] $bx2 [expr {$y_switch + 2.0}]

        # Channel tracks
        dict for {net y} $track {
            set xa [dict get $feed_x $net]
            set xb [dict get $target_x $net]
            draw metal2 [expr {min($xa, $xb) - 0.3}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.3}] [expr {$y + 0.2}]
        }

        # Mid-node bleed just outside the well's outer edge
        # Its own bar sits beside the last switch, so the mid node's wire is a short track on the top
        # channel level, clear of every RF bus, and its far end goes to the substrate ring.
        lassign [lsearch -inline -index 0 $buses $mid] net mx1 mx2
        set xm [expr {($mx1 + $mx2) / 2}]
        set y [tcl::mathfunc::max {*}[dict values $track]]
        dict for {net y_net} $track {
            set reach [expr {max([dict get $feed_x $net], [dict get $target_x $net]) + 0.3}]
            if {$y_net == $y && $reach > $xm - 0.8} {error "$cell: the $net track reaches the mid-node bleed track"}
        }
        set name xbleed_$suffix
        generate sky130_fd_pr__res_high_po_0p35 $name w 0.35 l [dict get $bleed l] nx 1
        lassign [place $name [expr {$well_x2 + 3.0}] $y_bank] rx1 ry1 rx2 ry2
        set xr [expr {($rx1 + $rx2) / 2}]
        riser $xr [expr {$y - 0.16}] [expr {$ry1 + $head}] [list $y]
        draw metal2 [expr {$xm - 0.5}] [expr {$y - 0.2}] [expr {$xr + 0.3}] [expr {$y + 0.2}]
        draw via2 [expr {$xm - 0.5}] [expr {$y - 0.15}] [expr {$xm + 0.5}] [expr {$y + 0.15}]
        draw metal3 [expr {$xm - 0.6}] [expr {$y - 0.3}] [expr {$xm + 0.6}] [expr {$y_switch + 0.5}]
        contact [expr {$rx2 - $ring_inset}] [expr {$ry2 - $head}]
        lappend straps [list $side $xr [expr {$ry2 - $head}]]

        # Capacitor columns from the centre line outward, each bus landing in its lowest unit
        set columns {}
        set x 1.0
        foreach net $plates {
            set units [pick $mims nodes "$net *"]
            set w [dict get [lindex $units 0] w]
            lassign [dict get $plate_bus $net] bx1 bx2
            set width [expr {min($bx2 - $bx1, $w - 2.6)}]
            set landing [expr {min(max($bx1, $x + 1.4), $x + $w - 1.0 - $width)}]
            set heading [expr {$landing < $bx1 ? "left" : $landing > $bx1 ? "right" : "up"}]
            lappend columns [list $net $x $units $landing $width $heading]
            set x [expr {$x + [tcl::mathfunc::max {*}[lmap unit $units {dict get $unit w}]] + 1.86 + $mim_gap}]
        }
        set row_end [expr {max($x - $mim_gap, $well_x2)}]

        # Jog levels
        # Of the buses that jog the same way, the one further along climbs higher, so no two jogs cross.
        set levels {}
        for {set i 0} {$i < [llength $columns]} {incr i} {
            set heading [lindex $columns $i 5]
            switch $heading {
                left {set others [lrange $columns 0 $i-1]}
                right {set others [lrange $columns $i+1 end]}
                up {set others {}}
            }
            lappend levels [llength [lsearch -all -index 5 $others $heading]]
        }
        set y_mim [expr {$y_band + 1.6 * ([tcl::mathfunc::max {*}$levels] + 1)}]
        set tallest 0
        foreach column $columns {
            set height -1.0
            foreach unit [lindex $column 2] {set height [expr {$height + [dict get $unit l] + 1.4}]}
            set tallest [expr {max($tallest, $height)}]
        }
        set y_top [expr {$y_mim + $tallest + 3.8}]

        # Capacitor units, bottom plates on T
        foreach column $columns level $levels {
            lassign $column net x units landing width
            set y $y_mim
            set below {}
            foreach unit $units {
                set w [dict get $unit w]
                set l [dict get $unit l]
                if {$w > $mim_side_max || $l > $mim_side_max} {
                    error "$cell: [dict get $unit name] is over $mim_side_max um a side; split it into parallel units in the schematic"
                }
                generate sky130_fd_pr__cap_mim_m3_1 [dict get $unit name] w $w l $l
                lassign [place [dict get $unit name] $x $y] ux1 uy1 ux2 uy2
                set plate [list [expr {$ux1 + 0.4}] [expr {$uy1 + 0.4}] [expr {$ux1 + $w}] [expr {$uy2 - 0.4}]]
                if {$below eq ""} {
                    set lowest $plate
                } else {
                    draw metal3 $ux1 [expr {$y - 1.0}] $ux2 $y
                    draw metal4 [expr {[lindex $plate 0] + 1.0}] [expr {[lindex $below 3] - 0.5}] \
                        [expr {[lindex $plate 2] - 1.0}] [expr {[lindex $plate 1] + 0.5}]
                }
                set below $plate
                set y [expr {$uy2 + 1.0}]
            }

            # Plate bus into the lowest unit
            lassign [dict get $plate_bus $net] bx1 bx2
            set yj [expr {$y_band + 1.6 * $level}]
            draw metal4 $bx1 $y_band $bx2 [expr {$yj + 1.2}]
            draw metal4 [expr {min($bx1, $landing)}] $yj [expr {max($bx2, $landing + $width)}] [expr {$yj + 1.2}]
            draw metal4 $landing $yj [expr {$landing + $width}] [expr {[lindex $lowest 1] + 1.0}]

            # RF pad on metal5
            lassign $below px1 py1 px2 py2
            set pad [expr {min($pad_width, $px2 - $px1 - 2.0)}]
            set pad_x [expr {($px1 + $px2 - $pad) / 2}]
            draw metal4 $pad_x [expr {$py2 - 1.0}] [expr {$pad_x + $pad}] $y_top
            draw metal5 $pad_x [expr {$y_top - 3.0}] [expr {$pad_x + $pad}] $y_top
            draw via4 [expr {$pad_x + 0.3}] [expr {$y_top - 2.7}] [expr {$pad_x + $pad - 0.3}] [expr {$y_top - 0.3}]
            tag $net metal5 [expr {$pad_x + $pad / 2 - 1.0}] [expr {$y_top - 2.0}] [expr {$pad_x + $pad / 2 + 1.0}] [expr {$y_top - 1.0}]
        }

        # T band under the columns
        draw metal3 1.0 $y_band $row_end [expr {$y_mim + 0.4}]
        set line_end [expr {max($line_end, $row_end, $well_x2 + 0.4, $rx2)}]
        puts "$cell line $suffix: [llength $switches] switches, [llength $mims] capacitor units, [llength $ordered] resistors"
    }

    # Control buses over the banks, with trunks down the centre line
    set side 1
    set controls [lsort -unique [lmap pin $control_pins {lindex $pin 1}]]
    set span [tcl::mathfunc::max {*}[lmap pin $control_pins {lindex $pin 2}]]
    foreach net $controls {
        set y [expr {$y_control + [lsearch $controls $net] * $track_pitch + 0.2}]
        set x [expr {([lsearch $controls $net] - ([llength $controls] - 1) / 2.0) * $track_pitch}]
        draw metal2 [expr {-$span - 0.3}] [expr {$y - 0.2}] [expr {$span + 0.3}] [expr {$y + 0.2}]
        riser $x 0 [expr {$y + 0.16}] [list $y]
        tag $net metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.4
        foreach pin [lsearch -all -inline -index 1 $control_pins $net] {
            lassign $pin side net px py
            riser $px $py [expr {$y + 0.16}] [list $y]
        }
        set side 1
    }

    # Substrate ring tied to its trunk
    # The ring generator paints its well over the whole inside, so pwell is locked while it runs.
    set ring_x [expr {$line_end + 1.0}]
    tech lock pwell
    guard_ring -$ring_x 0.6 $ring_x [expr {$y_top - 0.3}] {plus_diff_type psd plus_contact_type psc sub_type pwell}
    tech unlock *
    contact [expr {([lsearch $controls $substrate] - ([llength $controls] - 1) / 2.0) * $track_pitch}] 0.6

    # Mid-node bleeds out to the substrate ring
    foreach strap $straps {
        lassign $strap side xr y
        draw metal1 $xr [expr {$y - 0.2}] [expr {$ring_x + 0.145}] [expr {$y + 0.2}]
        contact $ring_x $y
    }
    set side 1

    gds write $out_dir/$cell.gds
    puts "$cell: wrote $out_dir/$cell.gds"
}

# Draw a straight wire of one net between two points, its ends carried out by half its width
proc wire {net layer x1 y1 x2 y2 {width 0.3}} {
    if {$x1 != $x2 && $y1 != $y2} {
        error "wire of $net on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
    set half [expr {$width / 2.0}]
    draw $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a via1 with its metal1 carried on in y and its metal2 in x, as via.5a and m2.5 ask
proc via1 {x y} {
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a generated cell with its centre at x and its bottom at y
proc place_centred {name x y} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    place $name [expr {$x - ($x2 - $x1) / 400.0}] $y
}

proc draw_driver {cell} {
    global strip_offset gate_head ring_offset column_pitch leg stage_gap rail_width out_dir side
    set side 1
    set devices [read_devices circuits/$cell.spice]
    load $cell

    # Stages by output, each with the net that its gates take, in the order of the cores' control pins
    set inputs {body vdd g_hp g_lp g_lp bit}
    set stages {}
    foreach {output input} $inputs {
        set stage [dict create output $output input $input]
        foreach kind {nfet pfet} {
            set found [lmap device $devices {
                expr {[string match *_${kind}_* [dict get $device model]] && [lindex [dict get $device nodes] 0] eq $output ? $device : [continue]}
            }]
            if {[llength $found] != 1} {error "$cell: expected one $kind driving $output, found [llength $found]"}
            set device [lindex $found 0]
            lassign [dict get $device nodes] drain gate source body
            if {$gate ne $input} {error "$cell: [dict get $device name] takes $gate, expected $input"}
            if {[dict get $device l] != 0.15 || ([dict exists $device nf] && [dict get $device nf] != 1)} {
                error "$cell: [dict get $device name] must be one finger at l = 0.15"
            }
            dict set stage $kind $device
        }
        lappend stages $stage
    }

    # Column centres, with the g_hp and g_lp outputs one pitch apart about x = 0
    set centres [lmap offset {-1.5 -0.5 0.5} {expr {$offset * $column_pitch - $leg}}]
    set y_vss 0.6
    set y_nfet [expr {$y_vss + $rail_width / 2 + 0.75}]

    # Devices, nfet below and pfet above
    set columns {}
    set pfet_top 0
    foreach stage $stages cx $centres {
        set nfet [dict get $stage nfet]
        set pfet [dict get $stage pfet]
        generate sky130_fd_pr__nfet_01v8 [dict get $nfet name] w [dict get $nfet w] l 0.15 nf 1
        set nbox [place_centred [dict get $nfet name] $cx $y_nfet]
        generate sky130_fd_pr__pfet_01v8 [dict get $pfet name] w [dict get $pfet w] l 0.15 nf 1
        set pbox [place_centred [dict get $pfet name] $cx [expr {[lindex $nbox 3] + $stage_gap}]]
        set pfet_top [expr {max($pfet_top, [lindex $pbox 3])}]
        lappend columns [dict merge $stage [dict create cx $cx nbox $nbox pbox $pbox \
            yn [expr {([lindex $nbox 1] + [lindex $nbox 3]) / 2}] yp [expr {([lindex $pbox 1] + [lindex $pbox 3]) / 2}]]]
    }
    set y_vdd [expr {$pfet_top + 0.5 + $rail_width / 2}]
    set y_top [expr {$y_vdd + $rail_width / 2 + 1.0}]
    set y_low [expr {[lindex [dict get [lindex $columns 0] nbox] 3] + 0.5}]
    set y_high [expr {$y_low + 0.6}]

    foreach column $columns {
        dict with column {}
        set wn [dict get $nfet w]
        set wp [dict get $pfet w]
        set gate_n [expr {$wn / 2.0 + [dict get $gate_head nfet]}]
        set gate_p [expr {$wp / 2.0 + [dict get $gate_head pfet]}]

        # Gate bar from the nfet's top contact to the pfet's bottom one
        # The bar's squared ends stop at the contacts' outer edges, 0.14 um from the channel strips.
        # Each outer contact gets a short stub, because a contact alone is under the metal1 area rule.
        wire $input metal1 $cx [expr {$yn + $gate_n + 0.03}] $cx [expr {$yp - $gate_p - 0.03}] 0.29
        wire $input metal1 $cx [expr {$yn - $gate_n - 0.03}] $cx [expr {$yn - $gate_n - 0.2}] 0.29
        wire $input metal1 $cx [expr {$yp + $gate_p + 0.03}] $cx [expr {$yp + $gate_p + 0.2}] 0.29

        # Sources tied to their tap rings and out to the rails
        foreach y [list $yn $yp] rail [list vss vdd] y_rail [list $y_vss $y_vdd] {
            wire $rail metal1 [expr {$cx - $strip_offset - 0.08}] $y [expr {$cx - $leg}] $y
            contact [expr {$cx - $ring_offset}] $y
            wire $rail metal1 [expr {$cx - $leg}] $y [expr {$cx - $leg}] $y_rail
        }

        # Drains joined outside the rings and taken up to the top edge
        set x_out [expr {$cx + $leg}]
        wire $output metal1 [expr {$cx + $strip_offset + 0.08}] $yn $x_out $yn
        wire $output metal1 [expr {$cx + $strip_offset + 0.08}] $yp $x_out $yp
        wire $output metal1 $x_out $yn $x_out $yp
        via1 $x_out $yp
        wire $output metal2 $x_out $yp $x_out [expr {$y_top - 0.15}]
        tag $output metal2 [expr {$x_out - 0.15}] [expr {$y_top - 0.4}] [expr {$x_out + 0.15}] $y_top
        dict set outputs $output $x_out
        dict set gates $input [list $cx [expr {([lindex $nbox 3] + [lindex $pbox 1]) / 2}] $yp]
    }

    # Body stage gates on vdd through its pfet's source leg
    lassign [dict get $gates vdd] cx y yp
    wire vdd metal1 $cx $y [expr {$cx - $leg}] $y
    wire vdd metal1 [expr {$cx - $leg}] $y [expr {$cx - $leg}] $yp

    # g_lp into the g_hp stage, and bit in from the bottom edge
    set x_gate [lindex [dict get $gates g_lp] 0]
    via1 [dict get $outputs g_lp] $y_high
    via1 $x_gate $y_high
    wire g_lp metal2 $x_gate $y_high [dict get $outputs g_lp] $y_high
    set x_bit [lindex [dict get $gates bit] 0]
    via1 $x_bit $y_low
    wire bit metal2 $x_bit 0.15 $x_bit $y_low
    tag bit metal2 [expr {$x_bit - 0.15}] 0 [expr {$x_bit + 0.15}] 0.4

    # Rails across the cell
    set x_left [expr {[lindex $centres 0] - $leg - 0.6}]
    set x_right [expr {[lindex $centres end] + $leg + 0.6}]
    foreach net {vss vdd} y [list $y_vss $y_vdd] {
        wire $net metal1 $x_left $y $x_right $y $rail_width
        tag $net metal1 $x_left [expr {$y - 0.1}] [expr {$x_left + 0.4}] [expr {$y + 0.1}]
    }

    gds write $out_dir/$cell.gds
    puts "$cell: [llength $columns] stages, wrote $out_dir/$cell.gds"
}

# Paint a 45 degree wire with vertical ends, which meet a wire of the same width drawn by wire
proc diagonal {layer x1 y1 x2 y2 width} {
    if {abs(abs($x2 - $x1) - abs($y2 - $y1)) > 1e-6} {
        error "diagonal on $layer from ($x1, $y1) to ($x2, $y2) is not at 45 degrees"
    }
    if {$::side < 0} {lassign [list [expr {-$x1}] [expr {-$x2}]] x1 x2}
    set half [expr {$width / 2.0}]
    set points {}
    foreach {x y} [list $x1 [expr {$y1 - $half}] $x2 [expr {$y2 - $half}] $x2 [expr {$y2 + $half}] $x1 [expr {$y1 + $half}]] {
        lappend points [on_grid $x]um [on_grid $y]um
    }
    polygon $layer {*}$points
}

# Draw a via4 with metal4 and metal5 pads as wide as an RF jumper
proc via4 {x y} {
    set half [expr {$::jumper / 2}]
    draw metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw metal5 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

proc draw_swap {cell} {
    global bar_pitch head ring_inset well_gap well_margin track_pitch out_dir side
    global swap_bar bank_gap bleed_bars jumper swap_pad pad_gap neck
    set devices [read_devices circuits/$cell.spice]
    load $cell

    # Feeds, each with the net that it feeds and the control net that it comes from
    set feeds {}
    foreach resistor [pick $devices model *res_high_po*] {
        if {[dict get $resistor w] != 0.35} {error "$cell: [dict get $resistor name] is not 0.35 um wide"}
        lassign [dict get $resistor nodes] a b substrate
        if {[regexp {_[pn]$} $a]} {lassign [list $a $b] target control} else {lassign [list $b $a] target control}
        lappend feeds [dict replace $resistor target $target control $control substrate $substrate]
    }
    set controls [lsort -unique [concat [lmap feed $feeds {dict get $feed control}] [lmap feed $feeds {dict get $feed substrate}]]]

    # Switches of each line from the centre line out: cross b2 and b1, then straight a1 and a2
    # Both paths of a line meet on their shared c1 bus, and the cross switches are flipped, so that
    # the cross path is the mirror image of the straight one about that bus.
    set lines [dict create]
    foreach {suffix side} {p -1 n 1} {
        set chain {}
        foreach role {sb2 sb1 sa1 sa2} flip {1 1 0 0} {
            set switch [lindex [pick $devices name x${role}_$suffix] 0]
            if {$switch eq ""} {error "$cell: no x${role}_$suffix in the schematic"}
            if {[dict get $switch l] != 0.15} {error "$cell: [dict get $switch name] is not at l = 0.15"}
            lappend chain [dict replace $switch flip $flip finger [expr {[dict get $switch w] / double([dict get $switch nf])}]]
        }

        # Orient each switch so that it shares its left net with the switch before it
        set oriented {}
        set next [lmap index {0 2} {lindex [dict get [lindex $chain 1] nodes] $index}]
        foreach switch $chain {
            lassign [dict get $switch nodes] drain gate source body
            if {$oriented eq ""} {
                set left [expr {$drain in $next ? $source : $drain}]
            } else {
                set left [lindex [dict get [lindex $oriented end] nodes] 2]
            }
            if {$left ni [list $drain $source]} {error "$cell: [dict get $switch name] does not continue the chain at $left"}
            set right [expr {$left eq $drain ? $source : $drain}]
            lappend oriented [dict replace $switch nodes [list $left $gate $right $body]]
        }

        # Mid-node bleeds apart, cross path first
        set mids [list [shared_node {*}[lrange $oriented 0 1]] [shared_node {*}[lrange $oriented 2 3]]]
        set own [pick $feeds name *_$suffix]
        set bleeds [lmap net $mids {lindex [pick $own target $net] 0}]
        if {"" in $bleeds} {error "$cell: a mid node of $mids has no bleed"}
        if {[llength [lsort -unique [lmap feed $bleeds {dict get $feed l}]]] != 1} {error "$cell: the mid-node bleeds differ in length"}
        set own [lmap feed $own {expr {[dict get $feed target] in $mids ? [continue] : $feed}}]

        # Feeds in switch order, gate then body, then any other feed on the n line
        if {$suffix eq "n"} {
            lappend own {*}[lmap feed $feeds {expr {[regexp {_[pn]$} [dict get $feed name]] ? [continue] : $feed}}]
        }
        set ordered {}
        foreach switch $oriented {
            lassign [dict get $switch nodes] left gate right body
            foreach net [list $gate $body] {
                set feed [lindex [pick $own target $net] 0]
                if {$feed eq ""} {error "$cell: no feed for $net"}
                lappend ordered $feed
            }
        }
        foreach feed $own {
            if {$feed ni $ordered} {lappend ordered $feed}
        }
        dict set lines $suffix [dict create side $side switches $oriented feeds $ordered mids $mids bleeds $bleeds]
    }

    # Mid-node bleed banks, folded into an odd number of bars so that the mid node is taken from the top
    # Each bank is moved aside as soon as it is made, because Magic will not generate a cell on top of
    # an identical one.
    set bleed_height 0
    set k 0
    dict for {suffix line} $lines {
        foreach feed [dict get $line bleeds] {
            set name xbleed_[dict get $feed target]
            generate sky130_fd_pr__res_high_po_0p35 $name w 0.35 l [format %.2f [expr {[dict get $feed l] / $bleed_bars}]] nx $bleed_bars
            lassign [place $name [expr {20.0 * [incr k]}] 0] x1 y1 x2 y2
            set bleed_height [expr {max($bleed_height, $y2 - $y1)}]
        }
    }

    # Control buses along the bottom edge, one channel track per feed, then the bleed banks
    set tracks [tcl::mathfunc::max {*}[lmap {suffix line} $lines {llength [dict get $line feeds]}]]
    set y_channel [expr {2.0 + [llength $controls] * $track_pitch + 0.4}]
    set y_bleed [expr {$y_channel + $tracks * $track_pitch + 1.2}]
    set y_bank [expr {$y_bleed + $bleed_height + $bank_gap}]
    set y_switch [expr {$y_bank + $well_margin}]
    set control_pins {}
    set ends {}

    dict for {suffix line} $lines {
        set side [dict get $line side]

        # Switches side by side, each in its own p-well
        set placed {}
        set x [expr {$well_gap / 2}]
        foreach switch [dict get $line switches] {
            set name [dict get $switch name]
            generate sky130_fd_pr__nfet_01v8 $name w [dict get $switch finger] l 0.15 nf [dict get $switch nf]
            set box [place $name $x $y_switch]
            lappend placed [dict replace $switch box $box]
            set x [expr {[lindex $box 2] + $well_gap}]
        }
        set switch_top [lindex $box 3]
        set well_x2 [expr {[lindex $box 2] + $well_margin}]
        set buses [switch_buses $placed [expr {$well_gap / 2}] [lindex $box 2]]

        # Channel tracks in feed order
        set track [dict create]
        set feed_x [dict create]
        foreach feed [dict get $line feeds] {
            dict set track [dict get $feed target] [expr {$y_channel + [dict size $track] * $track_pitch + 0.2}]
        }

        # Finger bands, gate bars and body taps
        set target_x [dict create]
        foreach switch $placed {
            set target_x [dict merge $target_x [wire_switch $switch $buses $track [dict get $switch flip]]]
        }

        # Mid-node bleed banks, each centred under its bus
        # The cross bank is the mirror image of the straight one about the c1 bus, so that both paths
        # see the same wire on their mid nodes. Each mid node drops on a short metal3 stub.
        foreach net [dict get $line mids] feed [dict get $line bleeds] away {-1 1} {
            lassign [lsearch -inline -index 0 $buses $net] - bx1 bx2
            set xm [expr {($bx1 + $bx2) / 2}]
            lassign [place_centred xbleed_$net $xm $y_bleed] x1 y1 x2 y2
            set xs {}
            for {set i 0} {$i < $bleed_bars} {incr i} {
                lappend xs [expr {$xm + $away * ($i - ($bleed_bars - 1) / 2.0) * $bar_pitch}]
            }
            set bottom [expr {$y1 + $head}]
            set top [expr {$y2 - $head}]
            for {set i 0} {$i < $bleed_bars - 1} {incr i} {
                set y [expr {$i % 2 ? $bottom : $top}]
                draw metal1 [tcl::mathfunc::min [lindex $xs $i] [lindex $xs $i+1]] [expr {$y - 0.2}] \
                    [tcl::mathfunc::max [lindex $xs $i] [lindex $xs $i+1]] [expr {$y + 0.2}]
            }
            lappend control_pins [list $side [dict get $feed control] [lindex $xs 0] $bottom]

            # Mid node from the last bar's top
            set xe [lindex $xs end]
            set y_via [expr {$y2 + 0.5}]
            riser $xe $top [expr {$y_via + 0.16}] [list $y_via]
            draw metal2 [expr {min($xe - 0.3, $xm - 0.6)}] [expr {$y_via - 0.2}] [expr {max($xe + 0.3, $xm + 0.6)}] [expr {$y_via + 0.2}]
            draw via2 [expr {$xm - 0.5}] [expr {$y_via - 0.15}] [expr {$xm + 0.5}] [expr {$y_via + 0.15}]
            draw metal3 [expr {$xm - 0.6}] [expr {$y_via - 0.3}] [expr {$xm + 0.6}] [expr {$y_switch + 0.5}]

            # Tie the bank ring to the substrate on the first bar's side
            set xt [expr {$away < 0 ? $x2 - $ring_inset : $x1 + $ring_inset}]
            contact $xt [expr {$y1 + $ring_inset}]
            lappend control_pins [list $side [dict get $feed substrate] $xt [expr {$y1 + $ring_inset + 0.145}]]
        }

        # Buses, metal4 over metal3 on the three RF nets
        set rf [list [lindex $buses 0 0] [lindex $buses 2 0] [lindex $buses end 0]]
        foreach bus $buses {
            lassign $bus net bx1 bx2
            draw metal3 $bx1 $y_switch $bx2 [expr {$switch_top - 0.5}]
            if {$net in $rf} {
                draw metal4 $bx1 $y_switch $bx2 $switch_top
                draw via3 [expr {$bx1 + 0.2}] [expr {$y_switch + 0.2}] [expr {$bx2 - 0.2}] [expr {$switch_top - 0.7}]
            } else {
                tag $net metal3 $bx1 [expr {$y_switch + 1.0}] $bx2 [expr {$y_switch + 2.0}]
            }
        }
        dict set lines $suffix buses $buses
        dict set lines $suffix placed $placed

        # Resistor banks outside the deep n-well, one per length
        # Each feed is an even number of bars in series, so that both of its ends are at the bottom of
        # the bank, next to the control buses and channel tracks.
        set lengths [lsort -unique -real -increasing [lmap feed [dict get $line feeds] {dict get $feed l}]]
        set x [expr {$well_x2 + $bank_gap}]
        foreach length $lengths {
            set group [pick [dict get $line feeds] l $length]
            set bars [expr {int(ceil($length / $swap_bar))}]
            if {$bars % 2} {incr bars}
            set count [expr {$bars * [llength $group]}]
            set name xbank[lsearch $lengths $length]_$suffix
            generate sky130_fd_pr__res_high_po_0p35 $name w 0.35 l [format %.2f [expr {$length / $bars}]] nx $count
            lassign [place $name $x $y_bank] x1 y1 x2 y2
            set left [expr {($x1 + $x2 - ($count - 1) * $bar_pitch) / 2}]
            set bottom [expr {$y1 + $head}]
            set bar 0
            foreach feed $group {
                set xs {}
                for {set i 0} {$i < $bars} {incr i} {lappend xs [expr {$left + ($bar + $i) * $bar_pitch}]}
                for {set i 0} {$i < $bars - 1} {incr i} {
                    set y [expr {$i % 2 ? $bottom : $y2 - $head}]
                    draw metal1 [lindex $xs $i] [expr {$y - 0.2}] [lindex $xs $i+1] [expr {$y + 0.2}]
                }
                lappend control_pins [list $side [dict get $feed control] [lindex $xs 0] $bottom]
                set net [dict get $feed target]
                riser [lindex $xs end] [expr {[dict get $track $net] - 0.16}] $bottom [dict get $track $net]
                dict set feed_x $net [lindex $xs end]
                incr bar $bars
            }

            # Tie the bank ring to the substrate
            contact [expr {$x1 + $ring_inset}] [expr {$y1 + $ring_inset}]
            lappend control_pins [list $side [dict get [lindex $group 0] substrate] [expr {$x1 + $ring_inset}] [expr {$y1 + $ring_inset + 0.145}]]
            set x [expr {$x2 + 1.0}]
        }
        dict set ends $side [expr {$x - 1.0}]

        # Deep n-well tap between the two middle switches, out to the bottom edge
        foreach net [dict keys $track] {
            if {[dict exists $target_x $net]} continue
            set xd [expr {([lindex $placed 1 end 2] + [lindex $placed 2 end 0]) / 2}]
            contact $xd [expr {$y_bank + 0.315}]
            riser $xd 0 [expr {$y_bank + 0.46}] [dict get $track $net]
            tag $net metal1 [expr {$xd - 0.13}] 0 [expr {$xd + 0.13}] 0.4
            dict set target_x $net $xd
        }

        dict for {net y} $track {
            set xa [dict get $feed_x $net]
            set xb [dict get $target_x $net]
            draw metal2 [expr {min($xa, $xb) - 0.3}] [expr {$y - 0.2}] [expr {max($xa, $xb) + 0.3}] [expr {$y + 0.2}]
        }
    }

    # One deep n-well under both lines, n-tap ring and p-well holes
    set side 1
    set well_top [expr {$switch_top + $well_margin}]
    guard_ring [expr {-$well_x2 + 0.315}] [expr {$y_bank + 0.315}] [expr {$well_x2 - 0.315}] [expr {$well_top - 0.315}] \
        {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell guard_sub_surround 0.63}
    dict for {suffix line} $lines {
        set side [dict get $line side]
        foreach switch [dict get $line placed] {
            at {*}[dict get $switch box]
            erase nwell
        }
    }
    set side 1
    draw dnwell [expr {-$well_x2}] $y_bank $well_x2 $well_top

    # RF jumpers and pads
    # Every path runs from its bus at y1 to its pad node in the same length, half on metal4 and half
    # on metal5. The two cross jumpers climb 45 degree diagonals, on metal5 from the p line and on
    # metal4 from the n line, and cross once on the centre line.
    set buses [dict get $lines n buses]
    set cross [on_grid [expr {([lindex $buses 0 1] + [lindex $buses 0 2]) / 2}]]
    set outer [on_grid [expr {([lindex $buses end 1] + [lindex $buses end 2]) / 2}]]
    set root [expr {2 * sqrt(2)}]
    set y1 [expr {$well_top + 1.0}]
    set y2 [expr {$y1 + 2 * $cross}]
    set y_top [expr {$y2 + $jumper / 2 + 1.6 + 3.0}]
    set node [on_grid [expr {($outer + (3 - $root) * $cross) / 2}]]
    set half [on_grid [expr {(2 * $cross + $outer - $node) / 2}]]
    set turn [expr {$outer - ($half - 2 * $cross)}]
    set change [on_grid [expr {$cross + $half - $root * $cross}]]
    set c1_x [expr {$node + $swap_pad + $pad_gap}]
    set lengths [dict create]

    foreach suffix {p n} other {n p} {
        set line [dict get $lines $suffix]
        set side [dict get $line side]
        set buses [dict get $line buses]
        lassign [list [lindex $buses 0 0] [lindex $buses 2 0] [lindex $buses end 0]] cross_net c1_net own_net

        # Straight jumper: up to y2, along on metal4, then metal5 into the pad node
        wire $own_net metal4 $outer [expr {$switch_top - 1.0}] $outer $y2 $jumper
        wire $own_net metal4 $outer $y2 $turn $y2 $jumper
        via4 $turn $y2
        wire $own_net metal5 $turn $y2 $node $y2 $jumper
        dict set lengths straight_$suffix [list [expr {$y2 - $y1 + $outer - $turn}] [expr {$turn - $node}]]

        # Pads at the coil edge
        wire $own_net metal5 $node $y2 $node [expr {$y_top - 1.5}] $jumper
        draw metal5 [expr {$node - $swap_pad / 2}] [expr {$y_top - 3.0}] [expr {$node + $swap_pad / 2}] $y_top
        tag $own_net metal5 [expr {$node - 1.0}] [expr {$y_top - 2.0}] [expr {$node + 1.0}] [expr {$y_top - 1.0}]

        # c1 riser, necked where it passes under the straight jumper
        # The overlap couples c1 to its own line's c2 alone, and each fF of it costs about 0.1 deg of
        # step, so the riser is cut down to a neck there.
        set c1_x2 [lindex $buses 2 2]
        draw metal4 [expr {$c1_x2 - $swap_pad}] [expr {$switch_top - 1.0}] [expr {$c1_x + $neck / 2}] $y1
        draw metal4 [expr {$c1_x - $neck / 2}] $y1 [expr {$c1_x + $neck / 2}] $y_top
        draw metal4 [expr {$c1_x - $swap_pad / 2}] [expr {$y2 + $jumper / 2 + 1.0}] [expr {$c1_x + $swap_pad / 2}] $y_top
        draw metal5 [expr {$c1_x - $swap_pad / 2}] [expr {$y_top - 3.0}] [expr {$c1_x + $swap_pad / 2}] $y_top
        draw via4 [expr {$c1_x - $swap_pad / 2 + 0.3}] [expr {$y_top - 2.7}] [expr {$c1_x + $swap_pad / 2 - 0.3}] [expr {$y_top - 0.3}]
        tag $c1_net metal5 [expr {$c1_x - 1.0}] [expr {$y_top - 2.0}] [expr {$c1_x + 1.0}] [expr {$y_top - 1.0}]

        # Cross jumper: diagonal over the centre line into the other line's pad node
        lassign [expr {$suffix eq "p" ? "metal5 metal4" : "metal4 metal5"}] climb finish
        wire $cross_net metal4 $cross [expr {$switch_top - 1.0}] $cross $y1 $jumper
        if {$climb eq "metal5"} {via4 $cross $y1}
        diagonal $climb $cross $y1 [expr {-$cross}] $y2 $jumper
        wire $cross_net $climb [expr {-$cross}] $y2 [expr {-$change}] $y2 $jumper
        via4 [expr {-$change}] $y2
        wire $cross_net $finish [expr {-$change}] $y2 [expr {-$node}] $y2 $jumper
        if {$finish eq "metal4"} {via4 [expr {-$node}] $y2}
        set climbed [expr {$root * $cross + $change - $cross}]
        set finished [expr {$node - $change}]
        dict set lengths cross_$suffix [expr {$climb eq "metal4" ? [list $climbed $finished] : [list $finished $climbed]}]
    }

    # Check that the four paths are alike
    lassign [dict get $lengths straight_n] metal4 metal5
    dict for {path pair} $lengths {
        foreach length $pair reference [list $metal4 $metal5] layer {metal4 metal5} {
            if {abs($length - $reference) > 0.01} {
                error "$cell: $path has [format %.3f $length] um on $layer against [format %.3f $reference] um"
            }
        }
    }
    puts [format "%s: four paths of %.2f um from bus to pad node, %.2f um on metal4 and %.2f um on metal5" \
        $cell [expr {$metal4 + $metal5}] $metal4 $metal5]

    # Control buses, with trunks down the centre line
    set span_left [dict get $ends -1]
    set span_right [dict get $ends 1]
    foreach net $controls {
        set k [lsearch $controls $net]
        set y [expr {2.0 + $k * $track_pitch + 0.2}]
        set x [expr {($k - ([llength $controls] - 1) / 2.0) * $track_pitch}]
        set xs [list $x]
        foreach pin [lsearch -all -inline -index 1 $control_pins $net] {
            lassign $pin side net px py
            riser $px [expr {$y - 0.16}] $py [list $y]
            lappend xs [expr {$side * $px}]
        }
        set side 1
        draw metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
        riser $x 0 [expr {$y + 0.16}] [list $y]
        tag $net metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.4
        if {$net eq [dict get [lindex $feeds 0] substrate]} {set x_substrate $x}
    }

    # Substrate ring tied to its trunk
    # The ring generator paints its well over the whole inside, so pwell is locked while it runs.
    tech lock pwell
    guard_ring [expr {-$span_left - 1.0}] 0.6 [expr {$span_right + 1.0}] [expr {$y_top - 0.3}] {plus_diff_type psd plus_contact_type psc sub_type pwell}
    tech unlock *
    contact $x_substrate 0.6

    gds write $out_dir/$cell.gds
    puts [format "%s: wrote %s/%s.gds, %.1f by %.1f um" $cell $out_dir $cell [expr {$span_left + $span_right + 2.0}] $y_top]
}

# Magic exits with status 0 after a script error, so the error is turned into an exit status for make.
snap internal
file mkdir $out_dir
foreach cell $cells {
    if {[catch {draw_cell $cell} message]} {
        puts stderr "cores.tcl: $message"
        exit 1
    }
}
if {[catch {draw_swap $swap} message]} {
    puts stderr "cores.tcl: $message"
    exit 1
}
if {[catch {draw_driver $driver} message]} {
    puts stderr "cores.tcl: $message"
    exit 1
}
quit -noprompt
