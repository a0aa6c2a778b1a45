# Drawn RF blocks and hard macros

set out_dir build/layout

# Drawing rules of the assembly
set core_gap 6.0
set rf_stub 2.0
set stub_width 4.0
set strap_width 1.5
set control_depth 27.0
set driver_offset -0.4
set edge_margin 3.0

# Drawing rules of the macro level
set channel_depth 6.0
set channel_pitch 1.5
set riser_pitch 1.5
set riser_offset 2.0
set supply_width 1.6
set coil_pin_depth 2.0
set stripe_spacing 20.0
set stripe_margin 0.5

# Units of each RF block from left to right, with the coil pin that each RF port of a unit faces
set blocks {
    rf_block {
        {unit 45 cell hplp45 instance xu45 ports {xin x1 xout x2 y y45}}
        {unit 90 cell hplp90 instance xu90 ports {xin x3 xout x4 y y90}}
    }
    rf_block3 {
        {unit 45 cell hplp45 instance xu45 ports {xin x1 xout x2 y y45}}
        {unit 180 cell cross180 instance xs180 ports {c1 c1 c2 c2}}
        {unit 90 cell hplp90 instance xu90 ports {xin x3 xout x4 y y90}}
    }
}

# Hard macros, each an RF block and a routed sequencer, with their ports in the schematic's order
set macros {
    clasp_macro {
        block rf_block sequencer sequencer gds build/flow/sequencer.gds bits {b45 b90}
        ports {x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n
            en clk word_0 word_1 ready vdd vss}
    }
    clasp_macro3 {
        block rf_block3 sequencer sequencer3 gds build/flow3/sequencer3.gds bits {b45 b90 b180}
        ports {x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n c1_p c1_n c2_p c2_n
            en clk word_0 word_1 word_2 ready vdd vss}
    }
}

# Set the box in um
proc at {x1 y1 x2 y2} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

proc on_grid {value} {
    format %.3f [expr {round($value * 200) / 200.0}]
}

proc draw {layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {text layer x1 y1 x2 y2} {
    at $x1 $y1 $x2 $y2
    label $text c $layer
}

# Draw a straight wire of one net between two points, its ends carried out by half its width
proc wire {net layer x1 y1 x2 y2 {width 0.26}} {
    if {$x1 != $x2 && $y1 != $y2} {
        error "wire of $net on $layer from ($x1, $y1) to ($x2, $y2) is not straight"
    }
    set half [expr {$width / 2.0}]
    draw $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    if {[dict exists $::wires $net]} {
        set length [expr {$length + [dict get $::wires $net]}]
    }
    dict set ::wires $net $length
}

# Draw vias from metal1 up to the given metal, each with the pads that its enclosure rules ask
proc stack {x y top} {
    draw metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    draw metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    if {$top eq "metal3"} {
        draw via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

proc via2 {x y} {
    draw metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    draw via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via3 {x y} {
    draw metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    draw metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    draw via3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc via4 {x y} {
    draw metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    draw metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    draw via4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
}

# Return the box of a cell in its own um
proc bounds {cell} {
    load $cell
    select top cell
    set corners [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $corners
}

# Place an instance of a cell with its origin at x y
proc place {cell name x y} {
    lassign [dict get $::bounds $cell] x1 y1
    box values 0 0 0 0
    getcell $cell
    identify $name
    select cell $name
    move to [on_grid [expr {$x + $x1}]]um [on_grid [expr {$y + $y1}]]um
    select clear
}

# Return the labels of a cell as a dictionary of their boxes in um
proc label_boxes {cell} {
    load $cell
    select top cell
    set area [box values]
    select clear
    box values {*}$area
    select area labels
    set boxes [dict create]
    foreach text [setlabel text] corners [setlabel box] {
        dict set boxes $text [lmap value $corners {expr {$value / 200.0}}]
    }
    select clear
    return $boxes
}

# Return the labels of a cell as a dictionary of their centres in um
proc pins {cell} {
    set centres [dict create]
    dict for {text corners} [label_boxes $cell] {
        lassign $corners x1 y1 x2 y2
        dict set centres $text [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }
    return $centres
}

proc pin {pins name} {
    if {![dict exists $pins $name]} {
        error "no pin $name"
    }
    dict get $pins $name
}

# Check that every net of a p line has an n line twin with the same length of wire
proc check_pairs {cell} {
    dict for {net length} $::wires {
        if {![regexp {(_|\d)p$} $net]} {
            continue
        }
        set twin [string replace $net end end n]
        if {![dict exists $::wires $twin] || abs([dict get $::wires $twin] - $length) > 1e-6} {
            error "$cell: $net has [format %.2f $length] um of wire, and $twin does not match it"
        }
    }
}

# Return the RF block's name for a well pin of a unit (pw1_p of unit 45 is pw45_1p, dnw of 180 is dnw180)
proc well_port {unit own} {
    if {[regexp {^pw(\w+)_([pn])$} $own - index line]} {
        return pw${unit}_$index$line
    }
    if {[regexp {^dnw(?:_([pn]))?$} $own - line]} {
        return [expr {$line eq "" ? "dnw$unit" : "dnw${unit}_$line"}]
    }
    return ""
}

# Return the x of a unit's driver, under the centre line unless one of the unit's wells comes down
# through the driver or its risers
proc driver_x {x wells driver_pins} {
    global driver_offset
    set clearance 1.0

    # Span from the vss riser's link, 2.2 um left of the rails, to the cell's right edge
    lassign [dict get $::bounds bias_driver] - - right
    lassign [pin $driver_pins vss] rail_x
    set left [expr {$rail_x - 2.45}]
    set x_driver [expr {$x + $driver_offset}]
    set blocked 0
    foreach wx $wells {
        if {$wx > $x_driver + $left - $clearance && $wx < $x_driver + $right + $clearance} {
            set blocked 1
        }
    }
    if {!$blocked} {
        return $x_driver
    }

    # Beside the wells on the left, where the risers face away from the jogs
    # The driver goes on the grid, since a via pad half a step off it rounds too narrow for its cut.
    return [on_grid [expr {[tcl::mathfunc::min {*}$wells] - 0.13 - $clearance - $right}]]
}

proc draw_block {block units} {
    global out_dir core_gap rf_stub stub_width strap_width control_depth edge_margin wires
    set wires [dict create]
    set driver_pins [pins bias_driver]

    # Units side by side with their coil edges in line, in the order listed
    set ::bounds [dict create]
    set cells [lsort -unique [concat bias_driver [lmap entry $units {dict get $entry cell}]]]
    foreach cell $cells {
        dict set ::bounds $cell [bounds $cell]
        dict set unit_pins $cell [pins $cell]
    }
    load $block
    set tallest 0.0
    foreach entry $units {
        lassign [dict get $::bounds [dict get $entry cell]] - y1 - y2
        set tallest [expr {max($tallest, $y2 - $y1)}]
    }
    set coil_edge [expr {$control_depth + $tallest}]
    set cursor 0.0
    set placed {}
    foreach entry $units {
        lassign [dict get $::bounds [dict get $entry cell]] x1 y1 x2 y2
        lappend placed [dict replace $entry x [expr {$cursor - $x1}] y [expr {$coil_edge - ($y2 - $y1)}]]
        set cursor [expr {$cursor - $x1 + $x2 + $core_gap}]
    }
    set right [expr {$cursor - $core_gap}]

    # Control band under the units: straps, output jogs, then the drivers
    set y_vss [expr {$control_depth - 2.0}]
    set y_vdd [expr {$control_depth - 4.0}]
    set levels [list [expr {$control_depth - 7.0}] [expr {$control_depth - 6.0}] [expr {$control_depth - 5.0}]]
    set driver_top [expr {$control_depth - 8.5}]
    set driver_bottom [expr {$driver_top - [lindex [dict get $::bounds bias_driver] 3]}]
    if {$driver_bottom < $edge_margin} {
        error "$block: the drivers reach $driver_bottom um, inside the $edge_margin um edge margin"
    }

    foreach entry $placed {
        dict with entry {}
        set pins [dict get $unit_pins $cell]
        place $cell $instance $x $y

        # RF ports on metal5 at the coil edge
        foreach {own port} $ports {
            foreach line {p n} {
                lassign [pin $pins ${own}_$line] px
                wire ${port}_$line metal5 [expr {$x + $px}] [expr {$coil_edge - 3.0 + $stub_width / 2}] \
                    [expr {$x + $px}] [expr {$coil_edge + $rf_stub - $stub_width / 2}] $stub_width
                tag ${port}_$line metal5 [expr {$x + $px - 1.0}] [expr {$coil_edge + $rf_stub - 1.5}] \
                    [expr {$x + $px + 1.0}] [expr {$coil_edge + $rf_stub - 0.5}]
            }
        }

        # Wells straight down to the control edge
        set wells {}
        foreach own [lsort [dict keys $pins]] {
            set port [well_port $unit $own]
            if {$port eq ""} {
                continue
            }
            lassign [pin $pins $own] px py
            if {$py > 1.0} {
                error "$block: well pin $own of $cell lies above its bottom edge"
            }
            wire $port metal1 [expr {$x + $px}] [expr {$y + 0.2}] [expr {$x + $px}] 0.13
            tag $port metal1 [expr {$x + $px - 0.13}] 0 [expr {$x + $px + 0.13}] 0.4
            lappend wells [expr {$x + $px}]
        }

        # Driver under the unit
        set x_driver [driver_x $x $wells $driver_pins]
        place bias_driver xd$unit $x_driver $driver_bottom

        # Unit supplies down to their straps
        foreach net {vss vdd} y_strap [list $y_vss $y_vdd] {
            lassign [pin $pins $net] px
            wire $net metal1 [expr {$x + $px}] [expr {$y + 0.2}] [expr {$x + $px}] $y_strap
            stack [expr {$x + $px}] $y_strap metal3
        }

        # Driver outputs up to the unit's control pins
        # Jogs that leave in one direction are stacked by reach, the farthest on top, so that no
        # descent to the driver crosses another jog. Jogs in opposite directions share a level.
        set reaches [dict create]
        foreach net {body g_hp g_lp} {
            lassign [pin $pins $net] px
            lassign [pin $driver_pins $net] dx
            dict set reaches $net [expr {$x_driver + $dx - $x - $px}]
        }
        set jog_levels [dict create]
        foreach direction {-1 1} {
            set jogs {}
            dict for {net reach} $reaches {
                if {$reach * $direction > 0} {
                    lappend jogs [list $net [expr {abs($reach)}]]
                }
            }
            set level 0
            foreach jog [lsort -real -index 1 $jogs] {
                dict set jog_levels [lindex $jog 0] [lindex $levels $level]
                incr level
            }
        }
        foreach net {body g_hp g_lp} {
            lassign [pin $pins $net] px
            lassign [pin $driver_pins $net] dx
            set name ${net}${unit}
            set level [dict get $jog_levels $net]
            wire $name metal1 [expr {$x + $px}] [expr {$y + 0.2}] [expr {$x + $px}] $level
            stack [expr {$x + $px}] $level metal2
            wire $name metal2 [expr {$x + $px}] $level [expr {$x_driver + $dx}] $level
            wire $name metal2 [expr {$x_driver + $dx}] $level [expr {$x_driver + $dx}] [expr {$driver_top - 0.2}]
        }

        # Driver rails out to the straps, vdd on metal3 and vss on metal2, which passes under the vdd strap
        lassign [pin $driver_pins vdd] rail_x rail_y
        set x_riser [expr {$x_driver + $rail_x - 1.2}]
        wire vdd metal1 [expr {$x_driver + $rail_x}] [expr {$driver_bottom + $rail_y}] $x_riser [expr {$driver_bottom + $rail_y}] 0.5
        stack $x_riser [expr {$driver_bottom + $rail_y}] metal3
        wire vdd metal3 $x_riser [expr {$driver_bottom + $rail_y}] $x_riser $y_vdd 0.5
        lassign [pin $driver_pins vss] rail_x rail_y
        set x_riser [expr {$x_driver + $rail_x - 2.2}]
        wire vss metal1 [expr {$x_driver + $rail_x}] [expr {$driver_bottom + $rail_y}] $x_riser [expr {$driver_bottom + $rail_y}] 0.5
        stack $x_riser [expr {$driver_bottom + $rail_y}] metal2
        wire vss metal2 $x_riser [expr {$driver_bottom + $rail_y}] $x_riser $y_vss 0.4
        via2 $x_riser $y_vss

        # Bit in from the control edge
        lassign [pin $driver_pins bit] dx
        wire b$unit metal2 [expr {$x_driver + $dx}] [expr {$driver_bottom + 0.2}] [expr {$x_driver + $dx}] 0.15 0.3
        tag b$unit metal2 [expr {$x_driver + $dx - 0.15}] 0 [expr {$x_driver + $dx + 0.15}] 0.4
    }

    # Straps across the control band, and their pins at the control edge
    set strap_left [expr {$edge_margin}]
    set strap_right [expr {$right - $edge_margin}]
    foreach net {vss vdd} y [list $y_vss $y_vdd] {
        wire $net metal3 $strap_left $y $strap_right $y $strap_width
    }
    set x_pin [expr {$strap_left + 1.0}]
    wire vdd metal3 $x_pin $y_vdd $x_pin 0.25 0.5
    tag vdd metal3 [expr {$x_pin - 0.25}] 0 [expr {$x_pin + 0.25}] 0.5
    set x_pin [expr {$strap_left + 2.5}]
    via2 $x_pin $y_vss
    wire vss metal2 $x_pin $y_vss $x_pin 0.2 0.4
    tag vss metal2 [expr {$x_pin - 0.2}] 0 [expr {$x_pin + 0.2}] 0.4

    check_pairs $block
    gds write $out_dir/$block.gds
    puts [format "%s: wrote %s/%s.gds, %.1f by %.1f um" $block $out_dir $block $right [expr {$coil_edge + $rf_stub}]]
}

# Label a pin of the macro and make it a port of the LEF
# The pin's shape is kept, so that it can be painted again over the obstructions of the LEF.
proc lef_pin {name layer index class use x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make $index
    port class $class
    port use $use
    lappend ::lef_pins [list $layer $x1 $y1 $x2 $y2]
}

# Find the edge of a cell that a pin centre lies on
proc edge {bounds x y} {
    lassign $bounds x1 y1 x2 y2
    set distances [dict create left [expr {$x - $x1}] bottom [expr {$y - $y1}] right [expr {$x2 - $x}] top [expr {$y2 - $y}]]
    set nearest [lindex [lsort -real -stride 2 -index 1 $distances] 0]
    if {[dict get $distances $nearest] > 1.0} {
        error "pin at ($x, $y) lies on no edge of its cell"
    }
    return $nearest
}

proc draw_macro {macro settings} {
    global out_dir wires control_depth edge_margin strap_width rf_stub stub_width blocks
    global channel_depth channel_pitch riser_pitch riser_offset supply_width coil_pin_depth
    global stripe_spacing stripe_margin
    set wires [dict create]
    set ::lef_pins {}
    dict with settings {}
    set controls [lsearch -all -inline -regexp $ports {^(en|clk|word_\d+|ready)$}]
    set coil_pins [lsearch -all -inline -regexp -not $ports {^(en|clk|word_\d+|ready|vdd|vss)$}]

    # Read the routed sequencer, its kit cells kept as the flow wrote them
    if {![file isfile $gds]} {
        error "$gds is missing, run make flow first"
    }
    gds readonly true
    gds read $gds
    gds readonly false
    foreach cell [list $block $sequencer] {
        dict set ::bounds $cell [bounds $cell]
    }
    set block_pins [pins $block]
    set sequencer_boxes [label_boxes $sequencer]
    set sequencer_pins [pins $sequencer]
    lassign [dict get $::bounds $block] - - block_right block_top
    lassign [dict get $::bounds $sequencer] - - sequencer_width sequencer_height

    # Boxes of the block's units in its own um
    set unit_boxes {}
    load $block
    foreach entry [dict get $blocks $block] {
        select cell [dict get $entry instance]
        lappend unit_boxes [lmap value [box values] {expr {$value / 200.0}}]
        select clear
    }

    # Sort the sequencer's pins by edge, each side pin taking a riser slot beside the sequencer
    set routes [dict create]
    set left_slots 0
    set right_slots 0
    set top_tracks 0
    foreach net [concat $controls $bits] {
        lassign [pin $sequencer_pins $net] px py
        set side [edge [dict get $::bounds $sequencer] $px $py]
        set route [dict create side $side x $px y $py]
        switch $side {
            left {dict set route slot [incr left_slots]}
            right {dict set route slot [incr right_slots]}
            top {dict set route slot [incr left_slots]; dict set route track [incr top_tracks]}
        }
        dict set routes $net $route
    }

    # Sequencer right of the block, beyond the supply risers and the left slots, its bottom level with the block's
    set x_vdd_riser [expr {$block_right + $riser_offset}]
    set x_vss_riser [expr {$x_vdd_riser + $supply_width + 0.9}]
    set x_sequencer [expr {$x_vss_riser + $supply_width / 2 + $riser_offset + ($left_slots + 1) * $riser_pitch}]
    set y_block $channel_depth
    set y_sequencer $channel_depth
    load $macro
    place $block xrf 0 $y_block
    place $sequencer xseq $x_sequencer $y_sequencer

    # Channel under the block, one metal3 track a bit
    set tracks [dict create]
    foreach bit $bits {
        dict set tracks $bit [expr {$channel_depth - [dict size $tracks] * $channel_pitch - 2.0}]
    }

    # Sequencer pins out to their descents
    set descents [dict create]
    dict for {net route} $routes {
        dict with route {}
        set px [expr {$x_sequencer + $x}]
        set py [expr {$y_sequencer + $y}]
        switch $side {
            bottom {
                dict set descents $net [list $px $py 0.14]
            }
            left {
                set x_slot [expr {$x_sequencer - $slot * $riser_pitch}]
                wire $net metal3 $px $py $x_slot $py 0.3
                via2 $x_slot $py
                dict set descents $net [list $x_slot $py 0.2]
            }
            right {
                set x_slot [expr {$x_sequencer + $sequencer_width + $slot * $riser_pitch}]
                wire $net metal3 $px $py $x_slot $py 0.3
                via2 $x_slot $py
                dict set descents $net [list $x_slot $py 0.2]
            }
            top {
                set x_slot [expr {$x_sequencer - $slot * $riser_pitch}]
                set y_track [expr {$y_sequencer + $sequencer_height + $track * $riser_pitch}]
                wire $net metal2 $px $py $px $y_track 0.14
                via2 $px $y_track
                wire $net metal3 $px $y_track $x_slot $y_track 0.3
                via2 $x_slot $y_track
                dict set descents $net [list $x_slot $y_track 0.2]
            }
        }
    }

    # Check that every via clears the other nets' wires, descents in x and side stubs in y
    dict for {net descent} $descents {
        dict for {other next} $descents {
            if {$net ne $other && abs([lindex $descent 0] - [lindex $next 0]) < 0.5} {
                error "$macro: the descents of $net and $other lie under 0.5 um apart"
            }
        }
    }
    dict for {net route} $routes {
        dict for {other next} $routes {
            if {$net ne $other && [dict get $route side] in {left right} && [dict get $route side] eq [dict get $next side]
                    && abs([dict get $route y] - [dict get $next y]) < 0.8} {
                error "$macro: the stubs of $net and $other lie under 0.8 um apart"
            }
        }
    }

    # Controls straight down to the control edge
    foreach net $controls {
        lassign [dict get $descents $net] x y width
        wire $net metal2 $x $y $x [expr {$width / 2}] $width
        set class [expr {$net eq "ready" ? "output" : "input"}]
        lef_pin $net metal2 [expr {[lsearch $ports $net] + 1}] $class signal [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] 0.4
    }

    # Bits down to their channel tracks and along them to the block's bit pins
    foreach bit $bits {
        lassign [dict get $descents $bit] x y width
        set y_track [dict get $tracks $bit]
        lassign [pin $block_pins $bit] bx by
        set by [expr {$y_block + $by}]
        wire $bit metal2 $x $y $x $y_track $width
        via2 $x $y_track
        wire $bit metal3 $x $y_track $bx $y_track 0.3
        via2 $bx $y_track
        wire $bit metal2 $bx $y_track $bx $by 0.3
        tag $bit metal3 [expr {$bx + 1.0}] [expr {$y_track - 0.15}] [expr {$bx + 2.0}] [expr {$y_track + 0.15}]
    }

    # Block's straps out to metal4 risers, and the risers up to the sequencer's metal5 supply pins
    # The straps end at the block's edge margin; the risers stand in the gap, clear of every unit.
    set strap_end [expr {$block_right - $edge_margin}]
    set y_straps [dict create vdd [expr {$y_block + $control_depth - 4.0}] vss [expr {$y_block + $control_depth - 2.0}]]
    foreach net {vdd vss} x_riser [list $x_vdd_riser $x_vss_riser] {
        set name [string toupper $net]
        if {![dict exists $sequencer_boxes $name]} {
            error "$macro: the sequencer has no $name pin"
        }
        lassign [dict get $sequencer_boxes $name] - y1 - y2
        set y_stripe [expr {$y_sequencer + ($y1 + $y2) / 2}]
        set y_strap [dict get $y_straps $net]
        lassign [pin $sequencer_pins $name] x_stripe
        wire $net metal3 $strap_end $y_strap $x_riser $y_strap $strap_width
        via3 $x_riser $y_strap
        wire $net metal4 $x_riser $y_strap $x_riser $y_stripe $supply_width
        via4 $x_riser $y_stripe
        wire $net metal5 $x_riser $y_stripe [expr {$x_sequencer + $x_stripe}] $y_stripe [expr {$y2 - $y1}]
    }

    # Supply pins: metal4 stripes across the control band, vdd and vss in turn, each on its own strap
    # A chip grid's horizontal metal5 straps cross every stripe wherever they lie in the band, which holds
    # no metal5 of the macro, so each net gets vias at any vertical offset of the grid.
    set stripe_top [expr {$y_block + $control_depth - 1.0}]
    set x_first [expr {$edge_margin + 1.0 + $supply_width / 2}]
    set x_last [expr {$strap_end - 1.0 - $supply_width / 2}]
    set count [expr {int(floor(($x_last - $x_first) / $stripe_spacing)) + 1}]
    if {$count < 2} {
        error "$macro: the control band holds $count supply stripe, under one a net"
    }
    set half [expr {$supply_width / 2}]
    set stripes {}
    for {set index 0} {$index < $count} {incr index} {
        set net [expr {$index % 2 ? "vss" : "vdd"}]
        set x [expr {$x_first + $index * $stripe_spacing}]
        wire $net metal4 $x [expr {$stripe_margin + $half}] $x [expr {$stripe_top - $half}] $supply_width
        via3 $x [dict get $y_straps $net]
        set use [expr {$net eq "vdd" ? "power" : "ground"}]
        lef_pin $net metal4 [expr {[lsearch $ports $net] + 1}] inout $use \
            [expr {$x - $half}] $stripe_margin [expr {$x + $half}] $stripe_top
        lappend stripes [format "%s %.2f" $net $x]
    }
    puts [format "%s: %d supply stripes %.1f um wide from y = %.1f to %.1f um: %s" $macro $count $supply_width \
        $stripe_margin $stripe_top [join $stripes ", "]]

    # Coil pins on metal5 over the block's pads at the coil edge, every one the same
    foreach net $coil_pins {
        lassign [pin $block_pins $net] x
        set top [expr {$y_block + $block_top}]
        set half [expr {$coil_pin_depth / 2}]
        wire $net metal5 [expr {$x - $stub_width / 2 + $half}] [expr {$top - $half}] [expr {$x + $stub_width / 2 - $half}] [expr {$top - $half}] $coil_pin_depth
        lef_pin $net metal5 [expr {[lsearch $ports $net] + 1}] inout signal [expr {$x - $stub_width / 2}] [expr {$top - $coil_pin_depth}] \
            [expr {$x + $stub_width / 2}] $top
    }

    check_pairs $macro
    gds write $out_dir/$macro.gds

    # Metal5 obstructions: the units, the RF corridor and the block's wiring above the stripes, and the
    # sequencer with its risers
    set regions {}
    foreach box $unit_boxes {
        lassign $box x1 y1 x2 y2
        lappend regions [list $x1 [expr {$y_block + $y1}] $x2 [expr {$y_block + $y2}]]
    }
    set corridor [expr {$y_block + $block_top - $rf_stub - 3.0}]
    lappend regions [list 0 $corridor $block_right [expr {$y_block + $block_top}]]
    lappend regions [list 0 [expr {$y_block + $control_depth}] $block_right $corridor]
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    select clear
    lappend regions [list [expr {$x_vdd_riser - $supply_width}] $y_sequencer $x2 [expr {$y_sequencer + $sequencer_height}]]
    write_lef $macro [list $x1 $y1 $x2 $y2] $regions {xrf xseq}
    puts [format "%s: wrote %s/%s.gds and .lef, %.1f by %.1f um" $macro $out_dir $macro [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Write the macro's LEF with its obstructions painted over the drawing, after its GDS is written
# Magic's lef write -hide obstructs each layer by the bounding box of all its shapes. With -pinonly
# every shape that is no pin goes out as an obstruction, so the instances are taken out and the layers
# are painted with obstruction types instead: the lower metals over the whole macro, metal4 around the
# supply stripes and metal5 over the regions given. The pins are painted again on top, since the
# obstruction types replace metal.
proc write_lef {macro outline regions instances} {
    global out_dir
    foreach instance $instances {
        select cell $instance
        delete
        select clear
    }
    foreach type {obsli obsm1 obsm2 obsm3 obsm4 obsm5} {
        tech unlock $type
    }
    foreach type {obsli obsm1 obsm2 obsm3 obsm4} {
        draw $type {*}$outline
    }
    foreach region $regions {
        draw obsm5 {*}$region
    }
    foreach shape $::lef_pins {
        draw {*}$shape
    }
    lef write $out_dir/$macro.lef -pinonly
}

# Draw the cell named last on the command line
# Each cell gets a Magic run of its own, because a second gds write in one run left the
# high-resistance poly marker (86/20) out of the resistors. Magic exits with status 0 after a
# script error, so the error is turned into an exit status for make.
snap internal
gds noduplicates true
set target [lindex $argv end]
if {[dict exists $blocks $target]} {
    set units [dict get $blocks $target]
    set cells [lsort -unique [concat [lmap entry $units {dict get $entry cell}] bias_driver]]
    set inputs [lmap cell $cells {file join $out_dir $cell.gds}]
    set step [list draw_block $target $units]
} elseif {[dict exists $macros $target]} {
    set settings [dict get $macros $target]
    set inputs [list [file join $out_dir [dict get $settings block].gds]]
    set step [list draw_macro $target $settings]
} else {
    puts stderr "usage: magic -dnull -noconsole -rcfile RC layout/macro.tcl [join [concat [dict keys $blocks] [dict keys $macros]] |]"
    exit 1
}
if {[catch {
    foreach path $inputs {
        if {![file isfile $path]} {
            error "$path is missing"
        }
        gds read $path
    }
    {*}$step
} message]} {
    puts stderr "macro.tcl: $message"
    exit 1
}
quit -noprompt
