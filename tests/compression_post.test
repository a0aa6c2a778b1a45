# Compression post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set f_rf 2.44e9
set period [expr {1.0 / $f_rf}]
set r_load 100.0
set p_ref 0.0
set p_start 10.0
set p_step 2.0
set n_steps 7
set t_first 5e-9
set t_ref 8e-9
set t_step 10e-9
set t_window 6e-9

# Gain drop in dB at each step from 10 dBm, falling 1 dB at 15.333 dBm
set drops {0.02 0.1 0.4 1.3 2.2 3.0 3.8}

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

# Return the step (0 for the reference) at a time, or -1 outside the plan, and its window start
proc step_at {t} {
    if {$t < $::t_first} {
        return {-1 0}
    }
    if {$t < $::t_first + $::t_ref} {
        return [list 0 [expr {$::t_first + $::t_ref - $::t_window}]]
    }
    set step [expr {int(floor(($t - $::t_first - $::t_ref) / $::t_step)) + 1}]
    if {$step > $::n_steps} {
        return {-1 0}
    }
    list $step [expr {$::t_first + $::t_ref + $step * $::t_step - $::t_window}]
}

# Write one state's run: a settling burst that ends 1 ns before each window, then the output tone
# with an offset and a third harmonic
#
# drifts maps a step's input power to a gain change in dB that ramps linearly across its window.
proc write_state {folder state gain shift {step_size 36} {drifts {}}} {
    set stop [expr {$::t_first + $::t_ref + $::n_steps * $::t_step}]
    set time [waveforms::times $stop [expr {$::period / $step_size}]]
    set rows [lmap t $time {
        lassign [step_at $t] step window
        if {$step < 0} {
            list $t 0.0
            continue
        }
        if {$step == 0} {
            set input $::p_ref
            set output_dbm [expr {$input + $gain}]
        } else {
            set input [expr {$::p_start + ($step - 1) * $::p_step}]
            set output_dbm [expr {$input + $gain - [drop [expr {$step - 1}] $shift]}]
        }
        if {[dict exists $drifts $input] && $t >= $window} {
            set output_dbm [expr {$output_dbm + [dict get $drifts $input] * ($t - $window) / $::t_window}]
        }
        set amplitude [expr {sqrt(2.0 * $::r_load * 1e-3 * pow(10.0, $output_dbm / 10.0))}]
        if {$t < $window - 1e-9} {
            set amplitude [expr {3.0 * $amplitude}]
        }
        list $t [expr {[waveforms::sine $t $::f_rf 33.0 $amplitude] + 0.1 * [waveforms::sine $t [expr {3 * $::f_rf}] 0.0 $amplitude] + 0.02}]
    }]
    waveforms::write_table $folder/compression_$state.dat {time vout} $rows
}

proc write_compression {name gains shifts args} {
    set folder [waveforms::folder $name]
    set states {00 01 10 11}
    if {[dict exists $args word_bits] && [dict get $args word_bits] == 3} {
        set core [format %02b [dict get $args core_word]]
        set states [list 0$core 1$core]
    }
    foreach state $states gain $gains shift $shifts {
        write_state $folder $state $gain $shift
    }
    set parameters [list f_rf $::f_rf r_load $::r_load p_ref_dbm $::p_ref p_start_dbm $::p_start p_step_db $::p_step \
        n_steps $::n_steps t_first $::t_first t_ref $::t_ref t_step $::t_step t_window $::t_window word_bits 2]
    waveforms::write_log $folder/run.log [dict merge $parameters $args]
    return $folder
}

proc run_figures {folder} {
    set run [waveforms::run compression_post.tcl $folder]
    if {[dict get $run status]} {
        return -code error "compression_post failed: [dict get $run stderr]"
    }
    waveforms::figures [dict get $run stdout]
}

# Known answers
#
# Around the knee the gain falls 0.45 dB/dB, so a gain error of 0.005 dB moves P1dB by about 0.01 dB.
# A doubled dB scale or a swapped sign moves every figure by a decibel or more.
test compression-1 {known P1dB and gain, worst state first} -body {
    set figures [run_figures [write_compression compression_first {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]]
    set checks [list [lsort [dict keys $figures]]]
    foreach state {00 01 10 11} p1db {15.333 17.333 19.333 17.333} gain {-2.0 -2.5 -3.0 -3.5} {
        lappend checks [near [dict get $figures p1db_${state}_dbm] $p1db 0.03] [near [dict get $figures gain_${state}_db] $gain 0.005]
    }
    lappend checks [near [dict get $figures p1db_dbm] 15.333 0.03] [expr {[dict get $figures window_drift_db] < 0.002}]
} -result {{gain_00_db gain_01_db gain_10_db gain_11_db p1db_00_dbm p1db_01_dbm p1db_10_dbm p1db_11_dbm p1db_dbm window_drift_db} 1 1 1 1 1 1 1 1 1 1}

test compression-2 {worst state last} -body {
    set figures [run_figures [write_compression compression_last {-2.0 -2.5 -3.0 -3.5} {1 2 1 -1}]]
    list [near [dict get $figures p1db_11_dbm] 13.333 0.03] [near [dict get $figures p1db_dbm] 13.333 0.03] \
        [near [dict get $figures p1db_00_dbm] 17.333 0.03]
} -result {1 1 1}

test compression-3 {knee between the reference and the first step gives a lower bound} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_gap {-2.0 -2.5 -3.0 -3.5} {0 1 -3 1}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [near [dict get $figures p1db_10_dbm] [expr {10.0 / 1.3}] 0.05] \
        [near [dict get $figures p1db_dbm] [expr {10.0 / 1.3}] 0.05] \
        [string match "*state 10 compresses 1 dB below the first step*lower bound*" [dict get $run stderr]]
} -result {0 1 1 1}

test compression-4 {state that never compresses gives a bound, the others the worst} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_linear {-2.0 -2.5 -3.0 -3.5} {0 1 20 1}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [dict exists $figures p1db_10_dbm] [dict get $figures p1db_10_above_dbm] \
        [near [dict get $figures p1db_dbm] 15.333 0.03] [near [dict get $figures gain_10_db] -3.0 0.005] \
        [string match "*state 10: gain stays within 1 dB of its small-signal value -*dB up to the last step, 22 dBm*" [dict get $run stderr]]
} -result {0 0 22 1 1 1}

test compression-4b {worst state found when the linear state comes first} -body {
    set figures [run_figures [write_compression compression_linear_first {-2.0 -2.5 -3.0 -3.5} {20 1 2 3}]]
    list [dict get $figures p1db_00_above_dbm] [near [dict get $figures p1db_dbm] 17.333 0.03]
} -result {22 1}

test compression-4c {no state compresses} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_none {-2.0 -2.5 -3.0 -3.5} {20 20 20 20}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no state compresses up to the last step, 22*dBm*" [dict get $run stderr]]
} -result {1 {} 1}

# Three bits: the core word with the swap straight and crossed
test compression-4d {three bits, worst with the swap straight, then crossed} -body {
    set straight [run_figures [write_compression compression_swap_straight {-2.0 -2.6} {1 2} word_bits 3 core_word 2]]
    set crossed [run_figures [write_compression compression_swap_crossed {-2.0 -2.6} {2 1} word_bits 3 core_word 1]]
    list [lsort [dict keys $straight]] [near [dict get $straight p1db_dbm] 17.333 0.03] \
        [near [dict get $straight p1db_110_dbm] 19.333 0.03] [near [dict get $crossed p1db_dbm] 17.333 0.03] \
        [near [dict get $crossed p1db_001_dbm] 19.333 0.03] [near [dict get $crossed gain_101_db] -2.6 0.005]
} -result {{gain_010_db gain_110_db p1db_010_dbm p1db_110_dbm p1db_dbm window_drift_db} 1 1 1 1 1}

test compression-4e {three bits without a core word, or a word out of range} -body {
    set folder [write_compression compression_no_core {-2.0 -2.6} {1 2} word_bits 3 core_word 0]
    set parameters [list f_rf $f_rf r_load $r_load p_ref_dbm $p_ref p_start_dbm $p_start p_step_db $p_step \
        n_steps $n_steps t_first $t_first t_ref $t_ref t_step $t_step t_window $t_window word_bits 3]
    waveforms::write_log $folder/run.log $parameters
    set missing [waveforms::run compression_post.tcl $folder]
    waveforms::write_log $folder/run.log [dict merge $parameters {core_word 5}]
    set outside [waveforms::run compression_post.tcl $folder]
    list [dict get $missing status] [string match "*missing parameter core_word*" [dict get $missing stderr]] \
        [dict get $outside status] [string match "*core_word = 5* must be a whole number from 0 to 3*" [dict get $outside stderr]]
} -result {1 1 1 1}

# Settling
test compression-5 {step still moving inside its window fails} -body {
    set folder [write_compression compression_drift {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 01 -2.5 1 36 {16.0 -0.06}
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*state 01: gain moves -0.03* dB across the window at 16 dBm*held too briefly*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-5b {slight drift passes and is reported} -body {
    set folder [write_compression compression_slight {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 10 -3.0 2 36 {18.0 0.012}
    set figures [run_figures $folder]
    list [near [dict get $figures window_drift_db] 0.006 0.002] [near [dict get $figures p1db_dbm] 15.333 0.03]
} -result {1 1}

test compression-5c {drift above the knee is not read} -body {
    set folder [write_compression compression_late {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 00 -2.0 0 36 {20.0 -0.2 22.0 0.2}
    set figures [run_figures $folder]
    list [expr {[dict get $figures window_drift_db] < 0.002}] [near [dict get $figures p1db_00_dbm] 15.333 0.03]
} -result {1 1}

# Bad input
test compression-6 {missing state file} -body {
    set folder [write_compression compression_missing {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    file delete $folder/compression_10.dat
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*compression_10.dat is missing*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-6b {garbled waveform row} -body {
    set folder [write_compression compression_garbled_row {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set channel [open $folder/compression_11.dat a]
    puts $channel " 9.00000000e-08 nan"
    close $channel
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*compression_11.dat line * expected 2 numbers*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-7 {too few samples per period} -body {
    set folder [write_compression compression_sparse {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 01 -2.5 1 6
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*state 01: too few samples*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-8 {non-numeric parameter} -body {
    set folder [write_compression compression_garbled {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set channel [open $folder/run.log a]
    puts $channel "r_load = 100ohm"
    close $channel
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*parameter r_load has value '100ohm', not a number*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-8b {log of the uniform plan, without a window} -body {
    set folder [write_compression compression_old_plan {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    waveforms::write_log $folder/run.log [list f_rf $f_rf r_load $r_load p_start_dbm 0 p_step_db 2 n_steps 12 \
        t_step 130e-9 t_skip 110e-9 t_first 10e-9]
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*missing parameter p_ref_dbm, t_ref, t_window*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-9 {run shorter than its power steps} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_short {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} n_steps 8]]
    list [dict get $run status] [dict get $run stdout] [string match "*state 00: window * lies outside the record*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-10 {impossible plans} -body {
    set folder [write_compression compression_plan {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set messages {}
    foreach change {{t_window 12e-9} {t_window 0} {n_steps 2.5} {n_steps 0} {p_step_db -2} {p_start_dbm 0}} {
        set parameters [list f_rf $f_rf r_load $r_load p_ref_dbm $p_ref p_start_dbm $p_start p_step_db $p_step \
            n_steps $n_steps t_first $t_first t_ref $t_ref t_step $t_step t_window $t_window]
        waveforms::write_log $folder/run.log [dict merge $parameters $change]
        set run [waveforms::run compression_post.tcl $folder]
        lappend messages [dict get $run status] [regexp {FAIL: (t_window|n_steps|steps must rise)} [dict get $run stderr]]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

waveforms::cleanup
cleanupTests
