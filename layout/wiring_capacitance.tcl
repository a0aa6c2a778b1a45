#!/usr/bin/env tclsh
# RF wiring capacitance outside the cores

source [file join [file dirname [file normalize [info script]]] own_extraction.tcl]

# Macro coil pins and the core port behind each
set rf_nodes {
    x1_p {hplp45 xin_p}   x1_n {hplp45 xin_n}
    x2_p {hplp45 xout_p}  x2_n {hplp45 xout_n}
    x3_p {hplp90 xin_p}   x3_n {hplp90 xin_n}
    x4_p {hplp90 xout_p}  x4_n {hplp90 xout_n}
    y45_p {hplp45 y_p}    y45_n {hplp45 y_n}
    y90_p {hplp90 y_p}    y90_n {hplp90 y_n}
}

# The 3-bit macro adds the swap's pins, at both ends of the split Lmid
set rf_nodes3 [dict merge $rf_nodes {
    c1_p {cross180 c1_p}  c1_n {cross180 c1_n}
    c2_p {cross180 c2_p}  c2_n {cross180 c2_n}
}]

# A core shields part of its own nets inside a larger cell, so a small negative difference is
# rounding. Anything below this means a pin is mapped to the wrong core port.
set shielding_floor -0.5e-15

proc wiring_fail {message} {
    return -code error -errorcode {WIRING FAIL} $message
}

# Sum every parasitic capacitor on each net of a flat netlist
proc net_capacitance {path} {
    if {![file isfile $path]} {
        wiring_fail "netlist $path is missing"
    }
    set channel [open $path r]
    set text [string map {"\n+" " "} [read $channel]]
    close $channel
    set totals [dict create]
    set count 0
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $words 0]]} continue
        if {[llength $words] < 4} {
            wiring_fail "$path: capacitor line '$line' has no value"
        }
        lassign $words name first second value
        if {[catch {farads $value} farads]} {
            wiring_fail "$path: $name: $farads"
        }
        foreach net [lsort -unique [list $first $second]] {
            set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$sum + $farads}]
        }
        incr count
    }
    if {$count == 0} {
        wiring_fail "$path: no capacitor lines, so it is not a Magic extraction"
    }
    return $totals
}

# Return each RF node's capacitance in the macro less its core's own, in fF
proc wiring {macro_netlist core_folder {nodes ""}} {
    if {$nodes eq ""} {
        set nodes $::rf_nodes
    }
    set macro [net_capacitance $macro_netlist]
    set cores [dict create]
    set figures {}
    set worst {}
    dict for {node target} $nodes {
        lassign $target cell port
        if {![dict exists $cores $cell]} {
            dict set cores $cell [net_capacitance [file join $core_folder $cell.spice]]
        }
        if {![dict exists $macro $node]} {
            wiring_fail "$macro_netlist: no capacitance on $node"
        }
        if {![dict exists $cores $cell $port]} {
            wiring_fail "[file join $core_folder $cell.spice]: no capacitance on $port"
        }
        set difference [expr {[dict get $macro $node] - [dict get $cores $cell $port]}]
        if {$difference < $::shielding_floor} {
            wiring_fail [format "%s has %.2f fF less than %s %s alone" $node [expr {-$difference * 1e15}] $cell $port]
        }
        set femtofarads [expr {max($difference, 0.0) * 1e15}]
        lappend figures wiring_${node}_ff $femtofarads
        if {$worst eq "" || $femtofarads > [lindex $worst 1]} {
            set worst [list $node $femtofarads]
        }
    }
    return [list $figures $worst]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && [lindex $argv 2] ni {2 3})} {
        puts stderr "usage: wiring_capacitance.tcl MACRO_NETLIST CORE_FOLDER ?WORD_BITS (2 or 3)?"
        exit 1
    }
    lassign $argv macro_netlist core_folder word_bits
    set nodes [expr {$word_bits eq "3" ? $rf_nodes3 : $rf_nodes}]
    if {[catch {wiring $macro_netlist $core_folder $nodes} result]} {
        puts stderr "wiring_capacitance: FAIL: $result"
        exit 1
    }
    lassign $result figures worst
    foreach {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
    puts [format "rf_wiring_max_ff = %.3f" [lindex $worst 1]]
    puts stderr [format "wiring_capacitance: [expr {[llength $figures] / 2}] RF nodes, most on %s (%.2f fF)" {*}$worst]
}
