# Chip supply grid reach of a macro

namespace eval supply_reach {
    variable offsets {0 3.4 6.8 10.2 13.6 17.0 20.4 23.8 1.3 27.2}
    variable pins {vdd VDD -power vss VSS -ground}
    variable margin 40.0
    variable gap 40.0
    variable core_margin 10.0
}

proc supply_reach::fail {message} {
    puts "supply reach FAIL: $message"
    exit 1
}

proc supply_reach::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc supply_reach::microns {value} {
    expr {double($value) / [[ord::get_db_block] getDbUnitsPerMicron]}
}

proc supply_reach::units {value} {
    expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}
}

# Read the tech, cell and macro LEFs
proc supply_reach::read_libraries {platform path} {
    if {![file isfile $path]} {
        fail "LEF $path is missing"
    }
    read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
    read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
    set before [llength [[ord::get_db] getLibs]]
    if {[catch {read_lef $path} message]} {
        fail "LEF $path can't be read ($message)"
    }
    set libraries [lrange [[ord::get_db] getLibs] $before end]
    if {[llength $libraries] != 1} {
        fail "LEF $path gave no library"
    }
    set masters [[lindex $libraries 0] getMasters]
    if {[llength $masters] != 1} {
        fail "LEF $path holds [llength $masters] macros, expected exactly one"
    }
    set master [lindex $masters 0]
    if {![$master isBlock]} {
        fail "macro [$master getName] is not of CLASS BLOCK"
    }
    return $master
}

# Return the shapes of one pin as {layer x0 y0 x1 y1} in the macro's own units
proc supply_reach::pin_shapes {master name} {
    set terminal [$master findMTerm $name]
    if {$terminal eq "NULL"} {
        fail "macro [$master getName] has no pin $name"
    }
    set shapes {}
    foreach pin [$terminal getMPins] {
        foreach box [$pin getGeometry] {
            set layer [$box getTechLayer]
            if {$layer ne "NULL"} {
                lappend shapes [list [$layer getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
            }
        }
    }
    if {![llength $shapes]} {
        fail "pin $name of macro [$master getName] has no shapes"
    }
    return $shapes
}

# Fill the core with rows of unithd sites, flipped on every other row
proc supply_reach::rows {block width height} {
    variable core_margin
    set site NULL
    foreach library [[ord::get_db] getLibs] {
        if {$site eq "NULL"} {
            set site [$library findSite unithd]
        }
    }
    if {$site eq "NULL"} {
        fail "the cell LEF has no site unithd"
    }
    set site_width [$site getWidth]
    set site_height [$site getHeight]
    set count [expr {[units $width] / $site_width}]
    set row_count [expr {[units $height] / $site_height}]
    set core [units $core_margin]
    for {set row 0} {$row < $row_count} {incr row} {
        set orient [expr {$row % 2 ? "MX" : "R0"}]
        odb::dbRow_create $block row_$row $site $core [expr {$core + $row * $site_height}] \
            $orient HORIZONTAL $count $site_width
    }
    $block setCoreArea [odb::new_Rect $core $core [expr {$core + $count * $site_width}] \
        [expr {$core + $row_count * $site_height}]]
}

# Make the die and place one fixed copy of the macro at each offset, side by side
proc supply_reach::floorplan {master} {
    variable offsets
    variable margin
    variable gap
    variable core_margin
    set db [ord::get_db]
    set block [odb::dbBlock_create [odb::dbChip_create $db [$db getTech]] supply_reach]
    set pitch [expr {[microns [$master getWidth]] + $gap}]
    set height [microns [$master getHeight]]
    set die_width [expr {2 * $margin + [llength $offsets] * $pitch}]
    set die_height [expr {2 * $margin + [tcl::mathfunc::max {*}$offsets] + $height}]
    $block setDieArea [odb::new_Rect 0 0 [units $die_width] [units $die_height]]
    rows $block [expr {$die_width - 2 * $core_margin}] [expr {$die_height - 2 * $core_margin}]

    set index 0
    foreach offset $offsets {
        set instance [odb::dbInst_create $block $master macro_$index]
        $instance setOrigin [units [expr {$margin + $index * $pitch + $gap / 2}]] \
            [units [expr {$margin + $offset}]]
        $instance setPlacementStatus FIRM
        incr index
    }
    cut_rows
}

# Build the stock core grid with its macro grids
proc supply_reach::power_grid {platform} {
    variable pins
    foreach {pin net use} $pins {
        add_global_connection -net $net -inst_pattern {macro_[0-9]+} -pin_pattern "^${pin}\$" $use
    }
    source [file join $platform pdn.tcl]
    pdngen
}

# Return the vias of a net that reach metal5 as {bottom_layer x y}
proc supply_reach::vias {name} {
    set net [[ord::get_db_block] findNet $name]
    if {$net eq "NULL"} {
        fail "the grid made no net $name"
    }
    set found {}
    foreach swire [$net getSWires] {
        foreach box [$swire getWires] {
            if {![$box isVia]} {
                continue
            }
            set via [$box getTechVia]
            if {$via eq "NULL"} {
                set via [$box getBlockVia]
            }
            if {[[$via getTopLayer] getName] eq "met5"} {
                lappend found [list [[$via getBottomLayer] getName] \
                    [expr {([$box xMin] + [$box xMax]) / 2}] [expr {([$box yMin] + [$box yMax]) / 2}]]
            }
        }
    }
    return $found
}

# Count the vias whose centre lies on a pin shape of one placed copy
proc supply_reach::count {instance shapes vias} {
    lassign [$instance getOrigin] x y
    set count 0
    foreach via $vias {
        lassign $via layer via_x via_y
        foreach shape $shapes {
            lassign $shape shape_layer x0 y0 x1 y1
            if {$layer eq $shape_layer
                    && $via_x >= $x + $x0 && $via_x <= $x + $x1
                    && $via_y >= $y + $y0 && $via_y <= $y + $y1} {
                incr count
                break
            }
        }
    }
    return $count
}

proc supply_reach::run {} {
    variable offsets
    variable pins

    # Check the platform files
    set platform [file join [setting FLOW_HOME] platforms sky130hd]
    foreach file {pdn.tcl lef/sky130_fd_sc_hd.tlef lef/sky130_fd_sc_hd_merged.lef} {
        if {![file isfile [file join $platform $file]]} {
            fail "[file join $platform $file] is missing"
        }
    }

    # Read the macro and its supply pins
    set path [setting MACRO_LEF]
    puts "supply reach: reading $path"
    set master [read_libraries $platform $path]
    foreach {pin net use} $pins {
        dict set shapes $pin [pin_shapes $master $pin]
    }

    # Place the copies and build the grid
    puts "supply reach: placing [$master getName] at [llength $offsets] offsets"
    floorplan $master
    puts "supply reach: building the sky130hd grid"
    if {[catch {power_grid $platform} message]} {
        fail "pdngen stopped ($message)"
    }

    # Count the vias at each offset
    set block [ord::get_db_block]
    foreach {pin net use} $pins {
        dict set found $pin [vias $net]
    }
    set unreached 0
    set index 0
    foreach offset $offsets {
        set instance [$block findInst macro_$index]
        set line [format "offset %.2f um" $offset]
        foreach {pin net use} $pins {
            set count [count $instance [dict get $shapes $pin] [dict get $found $pin]]
            append line " $pin $count"
            if {$count == 0} {
                incr unreached
            }
        }
        puts $line
        incr index
    }

    if {$unreached} {
        fail "$unreached of [expr {[llength $offsets] * [llength $pins] / 3}] pin placements get no via from metal5"
    }
    puts "supply reach PASS: [$master getName]"
}

supply_reach::run
