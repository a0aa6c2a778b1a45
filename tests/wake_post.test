# Wake-up post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set f_rf 2.44e9
set period [expr {1.0 / $f_rf}]
set t_en 60e-9
set t_clk 10e-9
set hold_cycles 4
set t_end 500e-9
set t_switch 105e-9
set tau 30e-9

# Write a wake run whose phase leaves the reference at the switch time and settles on reference + step
#
# A bump of the given size is put 20 ns after t_en, inside the hold window.
proc write_wake {name args} {
    set options [dict merge [dict create reference -60.0 step 135.0 bump 0.0 switch $::t_switch tau $::tau amplitude 0.3 \
        parameters [list f_rf $::f_rf t_en $::t_en t_clk $::t_clk hold_cycles $::hold_cycles t_end $::t_end]] $args]
    dict with options {}
    set folder [waveforms::folder $name]
    set time [waveforms::times $::t_end [expr {$::period / 24}]]
    set rows [lmap t $time {
        set phase [waveforms::approach $t $switch $reference [expr {$reference + $step}] $tau]
        if {$t > $::t_en + 20e-9 && $t < $::t_en + 25e-9} {
            set phase [expr {$phase + $bump}]
        }
        list $t [waveforms::sine $t $::f_rf 0.0 0.5] [waveforms::sine $t $::f_rf $phase $amplitude]
    }]
    waveforms::write_table $folder/wake.dat {time vin vout} $rows
    waveforms::write_log $folder/run.log $parameters
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test wake-1 {known settling of a lagging reference} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_pass]]
    set figures [waveforms::figures [dict get $run stdout]]

    # Expect the 2 deg line crossed at t_switch + tau ln(135 / 2)
    #
    # The phase moves 0.067 deg/ns there, so the 0.05 deg error of linear
    # crossings on this grid moves the settling point by up to 1 ns.
    set settled [expr {$t_switch + $tau * log(135.0 / 2.0)}]
    list [dict get $run status] \
        [lsort [dict keys $figures]] \
        [near [dict get $figures wake_us] [expr {($settled - $t_en) * 1e6}] 1.5e-3] \
        [near [dict get $figures phase_ref_deg] -60.0 0.05] \
        [near [dict get $figures phase_final_deg] 75.0 0.05] \
        [near [dict get $figures phase_step_deg] 135.0 0.05] \
        [near [dict get $figures final_hold_ns] [expr {($t_end - $settled) * 1e9}] 1.5]
} -result {0 {final_hold_ns phase_final_deg phase_ref_deg phase_step_deg wake_us} 1 1 1 1 1}

test wake-2 {reference across 180 deg, run folder from SIGNOFF_DIR} -body {
    set ::env(SIGNOFF_DIR) [write_wake wake_wrap reference 120.0]
    set run [waveforms::run wake_post.tcl]
    unset ::env(SIGNOFF_DIR)
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] \
        [near [dict get $figures phase_ref_deg] 120.0 0.05] \
        [near [dict get $figures phase_final_deg] -105.0 0.05] \
        [near [dict get $figures phase_step_deg] 135.0 0.05]
} -result {0 1 1 1}

test wake-3 {step of 125 deg is refused} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_short_step step 125.0]]
    list [dict get $run status] [dict get $run stdout] [string match "*phase step 125.0* is outside 135 +/- 5 deg*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-4 {step of -135 deg (a lag) is refused} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_lag_step reference 30.0 step -135.0]]
    list [dict get $run status] [dict get $run stdout] [string match "*phase step -135.0* is outside 135 +/- 5 deg*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-5 {reference not held through the synchroniser} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_bump bump 3.0]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*phase -5?.?? deg at 80.* ns leaves the reference -60.00 deg by more than 2 deg before 100.000 ns*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-6 {settling inside the final window is refused} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_late switch 470e-9 tau 3e-9]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*phase settles at 48?.* ns, inside the final 20 ns window*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-7 {dead output has no crossings} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_dead amplitude 0.0]]
    list [dict get $run status] [dict get $run stdout] [string match "*output has no rising zero crossings*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-8 {missing parameter} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_no_clock parameters \
        [list f_rf $f_rf t_en $t_en hold_cycles $hold_cycles t_end $t_end]]]
    list [dict get $run status] [dict get $run stdout] [string match "*missing parameter t_clk*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-9 {missing waveform file} -body {
    set folder [write_wake wake_no_file]
    file delete $folder/wake.dat
    set run [waveforms::run wake_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*wake.dat is missing*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-10 {run ending before t_end} -body {
    set run [waveforms::run wake_post.tcl [write_wake wake_short_run parameters \
        [list f_rf $f_rf t_en $t_en t_clk $t_clk hold_cycles $hold_cycles t_end 600e-9]]]
    list [dict get $run status] [dict get $run stdout] [string match "*record ends at 500.000 ns, before t_end = 600.000 ns*" [dict get $run stderr]]
} -result {1 {} 1}

test wake-11 {no folder at all} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    set run [waveforms::run wake_post.tcl]
    list [dict get $run status] [dict get $run stdout] [string match "*no run folder*" [dict get $run stderr]]
} -result {1 {} 1}

waveforms::cleanup
cleanupTests
