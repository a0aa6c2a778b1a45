#!/usr/bin/env tclsh
# Input 1 dB compression of every state

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main compression_post {
    set folder [measure::run_folder $argv]
    set parameters [measure::read_parameters [file join $folder run.log] \
        {f_rf r_load p_start_dbm p_step_db n_steps t_step t_skip t_first}]
    dict with parameters {}
    if {$n_steps != round($n_steps) || $n_steps < 2} {
        measure::fail "n_steps = $n_steps must be a whole number of at least 2"
    }
    if {$t_skip < 0 || $t_skip >= $t_step} {
        measure::fail "t_skip = $t_skip s must lie within the step length t_step = $t_step s"
    }
    set n_steps [expr {int(round($n_steps))}]

    set figures {}
    set worst {}
    foreach state {00 01 10 11} {
        set table [measure::read_table [file join $folder compression_$state.dat] {vout}]
        puts stderr "compression_post: state $state, [llength [dict get $table time]] samples"

        # Measure the gain of every power step
        set inputs {}
        set gains {}
        try {
            for {set step 0} {$step < $n_steps} {incr step} {
                set start [expr {$t_first + $step * $t_step}]
                set amplitude [measure::dft_amplitude [dict get $table time] [dict get $table vout] $f_rf \
                    [expr {$start + $t_skip}] [expr {$start + $t_step}]]
                set input [expr {$p_start_dbm + $step * $p_step_db}]
                lappend inputs $input
                lappend gains [expr {[measure::power_dbm $amplitude $r_load] - $input}]
            }
            set p1db [measure::p1db $inputs $gains]
        } trap {MEASURE UNCOMPRESSED} message {
            # A state still linear at the top step compresses above it, so it can't be the worst
            # while another state compressed inside the sweep. Its bound is printed under its own name.
            puts stderr "compression_post: state $state: $message"
            lappend figures p1db_${state}_above_dbm [lindex $inputs end] gain_${state}_db [lindex $gains 0]
            continue
        } trap MEASURE message {
            measure::fail "state $state: $message"
        }
        lappend figures p1db_${state}_dbm $p1db gain_${state}_db [lindex $gains 0]
        lappend worst $p1db
    }
    if {![llength $worst]} {
        measure::fail "no state compresses up to the last step, [lindex $inputs end] dBm"
    }
    lappend figures p1db_dbm [measure::worst $worst min]
}
