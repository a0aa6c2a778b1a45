# Compression post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set f_rf 2.44e9
set period [expr {1.0 / $f_rf}]
set r_load 100.0
set p_start -10.0
set p_step 2.0
set n_steps 10
set t_step 10e-9
set t_skip 3e-9
set t_first 5e-9

# Gain drop in dB at each step, falling 1 dB at 2.5 dBm
set drops {0 0 0.05 0.1 0.3 0.6 0.9 1.3 2.0 3.0}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Return the drop at a step of a curve moved by shift steps, so P1dB moves by 2 shift dB
proc drop {step shift} {
    set index [expr {$step - $shift}]
    if {$index < 0} {
        return 0.0
    }
    if {$index >= [llength $::drops]} {
        return [expr {[lindex $::drops end] + $index - [llength $::drops] + 1}]
    }
    lindex $::drops $index
}

# Write one state's run: a settling burst in each skipped stretch, then the
# output tone with an offset and a third harmonic
proc write_state {folder state gain shift {step_size 24}} {
    set stop [expr {$::t_first + $::n_steps * $::t_step}]
    set time [waveforms::times $stop [expr {$::period / $step_size}]]
    set rows [lmap t $time {
        set step [expr {int(floor(($t - $::t_first) / $::t_step))}]
        if {$step < 0 || $step >= $::n_steps} {
            list $t 0.0
            continue
        }
        set output_dbm [expr {$::p_start + $step * $::p_step + $gain - [drop $step $shift]}]
        set amplitude [expr {sqrt(2.0 * $::r_load * 1e-3 * pow(10.0, $output_dbm / 10.0))}]
        if {$t - $::t_first - $step * $::t_step < $::t_skip} {
            set amplitude [expr {3.0 * $amplitude}]
        }
        list $t [expr {[waveforms::sine $t $::f_rf 33.0 $amplitude] + 0.1 * [waveforms::sine $t [expr {3 * $::f_rf}] 0.0 $amplitude] + 0.02}]
    }]
    waveforms::write_table $folder/compression_$state.dat {time vout} $rows
}

proc write_compression {name gains shifts args} {
    set folder [waveforms::folder $name]
    foreach state {00 01 10 11} gain $gains shift $shifts {
        write_state $folder $state $gain $shift
    }
    set parameters [list f_rf $::f_rf r_load $::r_load p_start_dbm $::p_start p_step_db $::p_step \
        n_steps $::n_steps t_step $::t_step t_skip $::t_skip t_first $::t_first]
    waveforms::write_log $folder/run.log [dict merge $parameters $args]
    return $folder
}

# A gain error of 0.005 dB moves P1dB by 0.025 dB where the gain falls 0.2 dB/dB
test compression-1 {known P1dB and gain, worst state first} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_first {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]]
    set figures [waveforms::figures [dict get $run stdout]]
    set checks [list [dict get $run status] [lsort [dict keys $figures]]]
    foreach state {00 01 10 11} p1db {2.5 4.5 6.5 4.5} gain {-2.0 -2.5 -3.0 -3.5} {
        lappend checks [near [dict get $figures p1db_${state}_dbm] $p1db 0.05] [near [dict get $figures gain_${state}_db] $gain 0.01]
    }
    lappend checks [near [dict get $figures p1db_dbm] 2.5 0.05]
} -result {0 {gain_00_db gain_01_db gain_10_db gain_11_db p1db_00_dbm p1db_01_dbm p1db_10_dbm p1db_11_dbm p1db_dbm} 1 1 1 1 1 1 1 1 1}

test compression-2 {worst state last} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_last {-2.0 -2.5 -3.0 -3.5} {1 2 1 -1}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [near [dict get $figures p1db_11_dbm] 0.5 0.05] [near [dict get $figures p1db_dbm] 0.5 0.05] \
        [near [dict get $figures p1db_00_dbm] 4.5 0.05]
} -result {0 1 1 1}

test compression-3 {state that never compresses gives a bound, the others the worst} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_linear {-2.0 -2.5 -3.0 -3.5} {0 1 20 1}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [dict exists $figures p1db_10_dbm] [dict get $figures p1db_10_above_dbm] \
        [near [dict get $figures p1db_dbm] 2.5 0.05] [near [dict get $figures gain_10_db] -3.0 0.01] \
        [string match "*state 10: gain stays within 1 dB of its small-signal value -*dB up to the last step, 8 dBm*" [dict get $run stderr]]
} -result {0 0 8 1 1 1}

test compression-3b {worst state found when the linear state comes first} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_linear_first {-2.0 -2.5 -3.0 -3.5} {20 1 2 3}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [dict get $figures p1db_00_above_dbm] [near [dict get $figures p1db_dbm] 4.5 0.05]
} -result {0 8 1}

test compression-3c {no state compresses} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_none {-2.0 -2.5 -3.0 -3.5} {20 20 20 20}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no state compresses up to the last step, 8*dBm*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-4 {missing state file} -body {
    set folder [write_compression compression_missing {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    file delete $folder/compression_10.dat
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*compression_10.dat is missing*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-5 {too few samples per period} -body {
    set folder [write_compression compression_sparse {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 01 -2.5 1 6
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*state 01: too few samples*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-6 {non-numeric parameter} -body {
    set folder [write_compression compression_garbled {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set channel [open $folder/run.log a]
    puts $channel "r_load = 100ohm"
    close $channel
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*parameter r_load has value '100ohm', not a number*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-7 {run shorter than its power steps} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_short {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} n_steps 11]]
    list [dict get $run status] [dict get $run stdout] [string match "*state 00: window * lies outside the record*" [dict get $run stderr]]
} -result {1 {} 1}

waveforms::cleanup
cleanupTests
