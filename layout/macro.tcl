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

# Return the labels of a cell as a dictionary of their centres in um
proc pins {cell} {
    load $cell
    select top cell
    set area [box values]
    select clear
    box values {*}$area
    select area labels
    set centres [dict create]
    foreach text [setlabel text] corners [setlabel box] {
        lassign $corners x1 y1 x2 y2
        dict set centres $text [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
    }
    select clear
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

# Magic exits with status 0 after a script error, so the error is turned into an exit status for make.
snap internal
gds noduplicates true
foreach cell {hplp45 hplp90 bias_driver} {
    gds read $out_dir/$cell.gds
}
if {[catch {draw_rf_block} message]} {
    puts stderr "macro.tcl: $message"
    exit 1
}
quit -noprompt
