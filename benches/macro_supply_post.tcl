#!/usr/bin/env tclsh
# Supply current of the macro with the word held

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Return the mean of a sampled signal over [start, stop], by the trapezoid rule with the ends interpolated
proc window_mean {time values start stop} {
    if {$start < [lindex $time 0] || $stop > [lindex $time end]} {
        measure::fail [format "window %.3f to %.3f ns lies outside the record (%.3f to %.3f ns)" \
            [expr {$start * 1e9}] [expr {$stop * 1e9}] [expr {[lindex $time 0] * 1e9}] [expr {[lindex $time end] * 1e9}]]
    }
    set points [list [list $start [measure::interpolate $time $values $start]]]
    foreach t $time v $values {
        if {$t > $start && $t < $stop} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $stop [measure::interpolate $time $values $stop]]
    set area 0.0
    foreach previous [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $previous t0 v0
        lassign $next t1 v1
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
    }
    expr {$area / ($stop - $start)}
}

measure::main macro_supply_post {
    set folder [measure::run_folder $argv]
    set parameters [measure::read_parameters [file join $folder run.log] {v_switch t_clk cycles delay word_bits}]
    dict with parameters {}
    if {$word_bits == 2} {
        set bits {b45 b90}
    } elseif {$word_bits == 3} {
        set bits {b45 b90 b180}
    } else {
        measure::fail "word_bits = $word_bits must be 2 or 3"
    }
    set table [measure::read_table [file join $folder macro_supply.dat] [list {*}$bits idd]]
    set time [dict get $table time]
    puts stderr "macro_supply_post: [llength $time] samples from $folder"

    # Find the last change of any bit, each of which must have risen
    set last {}
    foreach bit $bits {
        set values [dict get $table $bit]
        set rises [measure::rising_crossings $time $values $v_switch]
        if {![llength $rises]} {
            measure::fail "$bit never rises through $v_switch V, so the word was not applied"
        }
        foreach t [concat $rises [measure::falling_crossings $time $values $v_switch]] {
            if {$last eq "" || $t > $last} {
                set last $t
            }
        }
    }

    # Average the supply current over whole cycles from the delay after it
    set start [expr {$last + $delay}]
    set stop [expr {$start + $cycles * $t_clk}]
    set mean [window_mean $time [dict get $table idd] $start $stop]
    puts stderr [format "macro_supply_post: last bit change %.3f ns, window %.3f to %.3f ns" \
        [expr {$last * 1e9}] [expr {$start * 1e9}] [expr {$stop * 1e9}]]

    list \
        idd_ua [expr {-$mean * 1e6}] \
        last_switch_us [expr {$last * 1e6}] \
        idd_window_us [expr {$start * 1e6}]
}
