# Drawn macro: rf_block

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

proc draw_rf_block {} {
    global out_dir core_gap rf_stub stub_width strap_width control_depth driver_offset edge_margin wires
    set wires [dict create]
    set driver_pins [pins bias_driver]
    set core_pins [dict create hplp45 [pins hplp45] hplp90 [pins hplp90]]

    # Cores side by side with their coil edges in line, hplp45 on the left
    set heights [dict create]
    set widths [dict create]
    set ::bounds [dict create]
    foreach cell {hplp45 hplp90 bias_driver} {
        dict set ::bounds $cell [bounds $cell]
        lassign [dict get $::bounds $cell] x1 y1 x2 y2
        dict set widths $cell [expr {$x2 - $x1}]
        dict set heights $cell [expr {$y2 - $y1}]
    }
    load rf_block
    set coil_edge [expr {$control_depth + max([dict get $heights hplp45], [dict get $heights hplp90])}]
    set x45 [expr {[dict get $widths hplp45] / 2}]
    set x90 [expr {$x45 + [dict get $widths hplp45] / 2 + $core_gap + [dict get $widths hplp90] / 2}]
    set cores [dict create 45 [list hplp45 xu45 xd45 $x45 b45 {xin x1 xout x2 y y45}] \
        90 [list hplp90 xu90 xd90 $x90 b90 {xin x3 xout x4 y y90}]]
    set right [expr {$x90 + [dict get $widths hplp90] / 2}]

    # Control band under the cores: straps, output jogs, then the drivers
    set y_vss [expr {$control_depth - 2.0}]
    set y_vdd [expr {$control_depth - 4.0}]
    set y_body [expr {$control_depth - 6.0}]
    set y_gate [expr {$control_depth - 7.0}]
    set driver_top [expr {$control_depth - 8.5}]
    set driver_bottom [expr {$driver_top - [lindex [dict get $::bounds bias_driver] 3]}]
    if {$driver_bottom < $edge_margin} {
        error "rf_block: the drivers reach $driver_bottom um, inside the $edge_margin um edge margin"
    }

    dict for {unit core} $cores {
        lassign $core cell core_name driver_name x bit ports
        set pins [dict get $core_pins $cell]
        set y [expr {$coil_edge - [dict get $heights $cell]}]
        place $cell $core_name $x $y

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
        foreach own {pw1 pw2 pw3 pw4 dnw} {
            foreach line {p n} {
                set port [expr {$own eq "dnw" ? "dnw${unit}_$line" : "pw${unit}_[string index $own 2]$line"}]
                lassign [pin $pins ${own}_$line] px
                wire $port metal1 [expr {$x + $px}] [expr {$y + 0.2}] [expr {$x + $px}] 0.13
                tag $port metal1 [expr {$x + $px - 0.13}] 0 [expr {$x + $px + 0.13}] 0.4
            }
        }

        # Driver under the core's centre line
        set x_driver [expr {$x + $driver_offset}]
        place bias_driver $driver_name $x_driver $driver_bottom

        # Core supplies down to their straps
        foreach net {vss vdd} y_strap [list $y_vss $y_vdd] {
            lassign [pin $pins $net] px
            wire $net metal1 [expr {$x + $px}] [expr {$y + 0.2}] [expr {$x + $px}] $y_strap
            stack [expr {$x + $px}] $y_strap metal3
        }

        # Driver outputs up to the core's control pins
        # g_hp and g_lp jog at one level by the same length, since the driver sits midway under them.
        foreach net {body g_hp g_lp} level [list $y_body $y_gate $y_gate] {
            lassign [pin $pins $net] px
            lassign [pin $driver_pins $net] dx
            set name ${net}${unit}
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
        wire $bit metal2 [expr {$x_driver + $dx}] [expr {$driver_bottom + 0.2}] [expr {$x_driver + $dx}] 0.15 0.3
        tag $bit metal2 [expr {$x_driver + $dx - 0.15}] 0 [expr {$x_driver + $dx + 0.15}] 0.4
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

    check_pairs rf_block
    gds write $out_dir/rf_block.gds
    puts [format "rf_block: wrote %s/rf_block.gds, %.1f by %.1f um" $out_dir $right [expr {$coil_edge + $rf_stub}]]
}

# Label a pin of the macro and make it a port of the LEF
proc lef_pin {name layer index class use x1 y1 x2 y2} {
    tag $name $layer $x1 $y1 $x2 $y2
    port make $index
    port class $class
    port use $use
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

proc draw_clasp_macro {sequencer_gds} {
    global out_dir wires control_depth edge_margin strap_width rf_stub stub_width
    global channel_depth channel_pitch riser_pitch riser_offset supply_width coil_pin_depth
    set wires [dict create]
    set ports {x1_p x1_n x2_p x2_n x3_p x3_n x4_p x4_n y45_p y45_n y90_p y90_n en clk word_0 word_1 ready vdd vss}
    set controls {en clk word_0 word_1 ready}
    set bits {b45 b90}

    # Read the routed sequencer, its kit cells kept as the flow wrote them
    if {![file isfile $sequencer_gds]} {
        error "$sequencer_gds is missing, run make flow first"
    }
    gds readonly true
    gds read $sequencer_gds
    gds readonly false
    foreach cell {rf_block sequencer} {
        dict set ::bounds $cell [bounds $cell]
    }
    set block_pins [pins rf_block]
    set sequencer_boxes [label_boxes sequencer]
    set sequencer_pins [pins sequencer]
    lassign [dict get $::bounds rf_block] - - block_right block_top
    lassign [dict get $::bounds sequencer] - - sequencer_width sequencer_height

    # Sort the sequencer's pins by edge, each side pin taking a riser slot beside the sequencer
    set routes [dict create]
    set left_slots 0
    set right_slots 0
    set top_tracks 0
    foreach net [concat $controls $bits] {
        lassign [pin $sequencer_pins $net] px py
        set side [edge [dict get $::bounds sequencer] $px $py]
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
    load clasp_macro
    place rf_block xrf 0 $y_block
    place sequencer xseq $x_sequencer $y_sequencer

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
                error "clasp_macro: the descents of $net and $other lie under 0.5 um apart"
            }
        }
    }
    dict for {net route} $routes {
        dict for {other next} $routes {
            if {$net ne $other && [dict get $route side] in {left right} && [dict get $route side] eq [dict get $next side]
                    && abs([dict get $route y] - [dict get $next y]) < 0.8} {
                error "clasp_macro: the stubs of $net and $other lie under 0.8 um apart"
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

    # Block's supply pins down to the control edge
    # rf_block brings vdd out on metal3 and vss on metal2, which passes under the vdd strap.
    foreach net {vdd vss} layer {metal3 metal2} width {0.5 0.4} use {power ground} {
        lassign [pin $block_pins $net] x y
        wire $net $layer $x [expr {$y_block + $y}] $x [expr {$width / 2}] $width
        lef_pin $net $layer [expr {[lsearch $ports $net] + 1}] inout $use [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] 0.4
    }

    # Block's straps out to metal4 risers, and the risers up to the sequencer's metal5 supply pins
    # The straps end at the block's edge margin; the risers stand in the gap, clear of every core.
    set strap_end [expr {$block_right - $edge_margin}]
    foreach net {vdd vss} y_strap [list [expr {$y_block + $control_depth - 4.0}] [expr {$y_block + $control_depth - 2.0}]] \
        x_riser [list $x_vdd_riser $x_vss_riser] {
        set name [string toupper $net]
        if {![dict exists $sequencer_boxes $name]} {
            error "clasp_macro: the sequencer has no $name pin"
        }
        lassign [dict get $sequencer_boxes $name] - y1 - y2
        set y_stripe [expr {$y_sequencer + ($y1 + $y2) / 2}]
        lassign [pin $sequencer_pins $name] x_stripe
        wire $net metal3 $strap_end $y_strap $x_riser $y_strap $strap_width
        via3 $x_riser $y_strap
        wire $net metal4 $x_riser $y_strap $x_riser $y_stripe $supply_width
        via4 $x_riser $y_stripe
        wire $net metal5 $x_riser $y_stripe [expr {$x_sequencer + $x_stripe}] $y_stripe [expr {$y2 - $y1}]
    }

    # Coil pins on metal5 over the block's pads at the coil edge, every one the same
    foreach net [lrange $ports 0 11] {
        lassign [pin $block_pins $net] x
        set top [expr {$y_block + $block_top}]
        set half [expr {$coil_pin_depth / 2}]
        wire $net metal5 [expr {$x - $stub_width / 2 + $half}] [expr {$top - $half}] [expr {$x + $stub_width / 2 - $half}] [expr {$top - $half}] $coil_pin_depth
        lef_pin $net metal5 [expr {[lsearch $ports $net] + 1}] inout signal [expr {$x - 1.0}] [expr {$top - 1.5}] [expr {$x + 1.0}] [expr {$top - 0.5}]
    }

    check_pairs clasp_macro
    gds write $out_dir/clasp_macro.gds
    lef write $out_dir/clasp_macro.lef -hide
    select top cell
    lassign [lmap value [box values] {expr {$value / 200.0}}] x1 y1 x2 y2
    select clear
    puts [format "clasp_macro: wrote %s/clasp_macro.gds and .lef, %.1f by %.1f um" $out_dir [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# Draw the cell named last on the command line
# Each cell gets a Magic run of its own, because a second gds write in one run left the
# high-resistance poly marker (86/20) out of the resistors. Magic exits with status 0 after a
# script error, so the error is turned into an exit status for make.
snap internal
gds noduplicates true
set target [lindex $argv end]
switch -- $target {
    rf_block {
        set inputs [lmap cell {hplp45 hplp90 bias_driver} {file join $out_dir $cell.gds}]
        set step draw_rf_block
    }
    clasp_macro {
        set inputs [list [file join $out_dir rf_block.gds]]
        set step {draw_clasp_macro build/flow/sequencer.gds}
    }
    default {
        puts stderr "usage: magic -dnull -noconsole -rcfile RC layout/macro.tcl rf_block|clasp_macro"
        exit 1
    }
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
