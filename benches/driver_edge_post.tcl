#!/usr/bin/env tclsh
# Output edges of the bias driver

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval edge {
    variable outputs {g_hp follows g_lp inverts}
}

# Return the only crossing of the bit through a level in one direction
proc edge::bit_crossing {table level sense} {
    set crossings [measure::${sense}_crossings [dict get $table time] [dict get $table bit] $level]
    if {[llength $crossings] != 1} {
        measure::fail [format "bit has %d %s crossings of %.3f V, expected one" [llength $crossings] $sense $level]
    }
    lindex $crossings 0
}

# Return the time from the bit's edge at start to the output's crossing of 90 % of its swing
#
# The crossing is the first one in the expected direction between start and stop, and the output
# must still lie beyond that level at stop, before the next bit edge has begun.
proc edge::edge_time {table name rail start stop sense} {
    set level [expr {$sense eq "rising" ? 0.9 * $rail : 0.1 * $rail}]
    set time [dict get $table time]
    set values [dict get $table $name]
    set found {}
    foreach t [measure::${sense}_crossings $time $values $level] {
        if {$t >= $start && $t <= $stop} {
            set found $t
            break
        }
    }
    set what [format "%s %s through %.3f V after the bit edge at %.3f ns" $name $sense $level [expr {$start * 1e9}]]
    if {$found eq ""} {
        measure::fail "no $what"
    }
    set last [measure::interpolate $time $values $stop]
    if {($sense eq "rising" && $last < $level) || ($sense eq "falling" && $last > $level)} {
        measure::fail [format "%s is back at %.3f V at %.3f ns" $what $last [expr {$stop * 1e9}]]
    }
    expr {$found - $start}
}

measure::main driver_edge_post {
    set folder [measure::run_folder $argv]
    set rail [dict get [measure::read_parameters [file join $folder run.log] {rail}] rail]
    if {!($rail > 0.0)} {
        measure::fail "rail = $rail V must be positive"
    }
    set table [measure::read_table [file join $folder driver_edge.dat] {bit g_hp g_lp}]

    # Find the bit's two edges at half the rail, and where the falling one begins
    set rise [edge::bit_crossing $table [expr {0.5 * $rail}] rising]
    set fall [edge::bit_crossing $table [expr {0.5 * $rail}] falling]
    if {$fall < $rise} {
        measure::fail [format "bit falls at %.3f ns before it rises at %.3f ns" [expr {$fall * 1e9}] [expr {$rise * 1e9}]]
    }
    set held [edge::bit_crossing $table [expr {0.9 * $rail}] falling]
    set end [lindex [dict get $table time] end]
    puts stderr [format "driver_edge_post: bit rises at %.3f ns and falls at %.3f ns, rail %.3f V, from %s" \
        [expr {$rise * 1e9}] [expr {$fall * 1e9}] $rail $folder]

    # Time each output through both edges, g_hp in phase with the bit and g_lp against it
    set figures {}
    set edges {}
    foreach {name sense} $edge::outputs {
        if {$sense eq "follows"} {
            set on_rise rising
            set on_fall falling
        } else {
            set on_rise falling
            set on_fall rising
        }
        set after_rise [edge::edge_time $table $name $rail $rise $held $on_rise]
        set after_fall [edge::edge_time $table $name $rail $fall $end $on_fall]
        foreach time [list $after_rise $after_fall] direction [list $on_rise $on_fall] {
            lappend figures ${name}_[dict get {rising rise falling fall} $direction]_ns [expr {$time * 1e9}]
            lappend edges [expr {$time * 1e9}]
        }
    }
    lappend figures edge_ns [measure::worst $edges max]
}
