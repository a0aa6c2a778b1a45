# Bias driver edge post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set rail 1.8
set t_rise 20e-9
set t_fall 520e-9
set t_end 1.02e-6

# Return the bit with 1 ns edges from 0 to the rail
proc bit_at {t} {
    set edge 1e-9
    if {$t <= $::t_rise || $t >= $::t_fall + $edge} {
        return 0.0
    }
    if {$t < $::t_rise + $edge} {
        return [expr {$::rail * ($t - $::t_rise) / $edge}]
    }
    if {$t <= $::t_fall} {
        return $::rail
    }
    expr {$::rail * (1.0 - ($t - $::t_fall) / $edge)}
}

# Return an output that leaves one rail at t0 and approaches the other with time constant tau
proc settle {t t0 from to tau} {
    if {$t < $t0} {
        return $from
    }
    expr {$to + ($from - $to) * exp(-($t - $t0) / $tau)}
}

# Write a driver run
#
# Each output edge is a delay after the bit's half-rail point and a time constant, so the output
# reaches 90 % of its swing delay + tau ln 10 after the bit's edge. hp and lp are dictionaries of
# rise and fall, each {delay tau}. invert_hp turns g_hp against the bit, and sag_hp pulls g_hp
# down by that many volts from 300 ns until the bit falls.
proc write_run {name args} {
    set options [dict merge [dict create \
        hp {rise {0.2e-9 1e-9} fall {0.1e-9 0.5e-9}} \
        lp {rise {0.2e-9 2e-9} fall {0.1e-9 0.4e-9}} \
        invert_hp 0 stuck_lp 0 sag_hp 0.0 parameters [list rail $::rail]] $args]
    dict with options {}
    set folder [waveforms::folder $name]
    set half 0.5e-9
    set time [waveforms::times $::t_end 20e-12 [list $::t_rise [expr {$::t_rise + 1e-9}] $::t_fall [expr {$::t_fall + 1e-9}]]]
    set rows [lmap t $time {
        lassign [dict get $hp rise] hp_rise_delay hp_rise_tau
        lassign [dict get $hp fall] hp_fall_delay hp_fall_tau
        lassign [dict get $lp rise] lp_rise_delay lp_rise_tau
        lassign [dict get $lp fall] lp_fall_delay lp_fall_tau
        set up [expr {$::t_rise + $half}]
        set down [expr {$::t_fall + $half}]
        if {$t < $down} {
            set g_hp [settle $t [expr {$up + $hp_rise_delay}] 0.0 $::rail $hp_rise_tau]
            set g_lp [settle $t [expr {$up + $lp_fall_delay}] $::rail 0.0 $lp_fall_tau]
        } else {
            set g_hp [settle $t [expr {$down + $hp_fall_delay}] $::rail 0.0 $hp_fall_tau]
            set g_lp [settle $t [expr {$down + $lp_rise_delay}] 0.0 $::rail $lp_rise_tau]
        }
        if {$invert_hp} {
            set g_hp [expr {$::rail - $g_hp}]
        }
        if {$t > 300e-9 && $t < $down} {
            set g_hp [expr {$g_hp - $sag_hp}]
        }
        if {$stuck_lp} {
            set g_lp $::rail
        }
        list $t [bit_at $t] $g_hp $g_lp
    }]
    waveforms::write_table $folder/driver_edge.dat {time bit g_hp g_lp} $rows
    waveforms::write_log $folder/run.log $parameters
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc edge {delay tau} {
    expr {($delay + $tau * log(10.0)) * 1e9}
}

test edge-1 {known edges, g_lp rising the slowest} -body {
    set run [waveforms::run driver_edge_post.tcl [write_run edge_known]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] \
        [lsort [dict keys $figures]] \
        [near [dict get $figures g_hp_rise_ns] [edge 0.2e-9 1e-9] 0.01] \
        [near [dict get $figures g_hp_fall_ns] [edge 0.1e-9 0.5e-9] 0.01] \
        [near [dict get $figures g_lp_rise_ns] [edge 0.2e-9 2e-9] 0.01] \
        [near [dict get $figures g_lp_fall_ns] [edge 0.1e-9 0.4e-9] 0.01] \
        [near [dict get $figures edge_ns] [edge 0.2e-9 2e-9] 0.01]
} -result {0 {edge_ns g_hp_fall_ns g_hp_rise_ns g_lp_fall_ns g_lp_rise_ns} 1 1 1 1 1}

test edge-2 {g_hp falling the slowest, run folder from SIGNOFF_DIR} -body {
    set ::env(SIGNOFF_DIR) [write_run edge_hp_slow hp {rise {0.2e-9 1e-9} fall {0.3e-9 3e-9}}]
    set run [waveforms::run driver_edge_post.tcl]
    unset ::env(SIGNOFF_DIR)
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] \
        [near [dict get $figures g_hp_fall_ns] [edge 0.3e-9 3e-9] 0.01] \
        [near [dict get $figures edge_ns] [edge 0.3e-9 3e-9] 0.01]
} -result {0 1 1}

test edge-3 {a slow tail past 90 % does not count} -body {
    # A 5 ns time constant reads as 11.7 ns, though it takes 23 ns to settle within 1 %
    set run [waveforms::run driver_edge_post.tcl [write_run edge_tail lp {rise {0.2e-9 5e-9} fall {0.1e-9 0.4e-9}}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [near [dict get $figures edge_ns] [edge 0.2e-9 5e-9] 0.01]
} -result {0 1}

test edge-4 {g_hp against the bit is refused} -body {
    set run [waveforms::run driver_edge_post.tcl [write_run edge_inverted invert_hp 1]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no g_hp rising through 1.620 V after the bit edge at 20.500 ns*" [dict get $run stderr]]
} -result {1 {} 1}

test edge-5 {g_lp stuck at the rail is refused} -body {
    set run [waveforms::run driver_edge_post.tcl [write_run edge_stuck stuck_lp 1]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no g_lp falling through 0.180 V after the bit edge at 20.500 ns*" [dict get $run stderr]]
} -result {1 {} 1}

test edge-6 {an edge that has not settled before the bit falls is refused} -body {
    set run [waveforms::run driver_edge_post.tcl [write_run edge_unsettled hp {rise {0.2e-9 300e-9} fall {0.1e-9 0.5e-9}}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no g_hp rising through 1.620 V*" [dict get $run stderr]]
} -result {1 {} 1}

test edge-7 {an output that sags back before the bit falls is refused} -body {
    set run [waveforms::run driver_edge_post.tcl [write_run edge_sag sag_hp 0.5]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*g_hp rising through 1.620 V after the bit edge at 20.500 ns is back at 1.300 V at 520.100 ns*" [dict get $run stderr]]
} -result {1 {} 1}

test edge-8 {missing rail} -body {
    set run [waveforms::run driver_edge_post.tcl [write_run edge_no_rail parameters {vdd 1.8}]]
    list [dict get $run status] [dict get $run stdout] [string match "*missing parameter rail*" [dict get $run stderr]]
} -result {1 {} 1}

test edge-9 {missing waveform file} -body {
    set folder [write_run edge_no_file]
    file delete $folder/driver_edge.dat
    set run [waveforms::run driver_edge_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*driver_edge.dat is missing*" [dict get $run stderr]]
} -result {1 {} 1}

test edge-10 {garbled row} -body {
    set folder [write_run edge_garbled]
    set channel [open $folder/driver_edge.dat a]
    puts $channel " 1.1e-06 1.8 nan 0.0"
    close $channel
    set run [waveforms::run driver_edge_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*expected 4 numbers*" [dict get $run stderr]]
} -result {1 {} 1}

test edge-11 {bit that never falls} -body {
    set folder [write_run edge_no_fall]
    set channel [open $folder/driver_edge.dat r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set kept [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {[lindex $line 0] < 500e-9} {
            lappend kept $line
        }
    }
    set channel [open $folder/driver_edge.dat w]
    puts $channel [join $kept \n]
    close $channel
    set run [waveforms::run driver_edge_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*bit has 0 falling crossings*" [dict get $run stderr]]
} -result {1 {} 1}

waveforms::cleanup
cleanupTests
