#!/usr/bin/env tclsh
# Input 1 dB compression of every word run

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] switches.tcl]

namespace eval compression {
    variable plan_names {f_rf r_load p_ref_dbm p_max_rf_dbm p_start_dbm p_step_db n_steps t_first t_ref t_max_rf t_step t_window}

    # Largest gain change between the halves of a measuring window, in dB
    # A step still settling reads too little compression, so P1dB would come out high.
    variable drift_limit_db 0.01
}

# Return the step plan as a list of {power window_start window_stop}
proc compression::steps {plan} {
    dict with plan {}
    if {$n_steps != round($n_steps) || $n_steps < 1} {
        measure::fail "n_steps = $n_steps must be a whole number of at least 1"
    }
    if {$p_step_db <= 0 || $p_max_rf_dbm <= $p_ref_dbm || $p_start_dbm <= $p_max_rf_dbm} {
        measure::fail "steps must rise: p_ref_dbm = $p_ref_dbm, p_max_rf_dbm = $p_max_rf_dbm, p_start_dbm = $p_start_dbm, p_step_db = $p_step_db"
    }
    if {$t_first < 0 || $t_window <= 0 || $t_window > $t_ref || $t_window > $t_max_rf || $t_window > $t_step} {
        measure::fail "t_window = $t_window s must be positive and fit inside t_ref = $t_ref s, t_max_rf = $t_max_rf s and t_step = $t_step s, after t_first = $t_first s"
    }

    set stop [expr {$t_first + $t_ref}]
    set steps [list [list $p_ref_dbm [expr {$stop - $t_window}] $stop]]
    set stop [expr {$stop + $t_max_rf}]
    lappend steps [list $p_max_rf_dbm [expr {$stop - $t_window}] $stop]
    for {set step 0} {$step < int(round($n_steps))} {incr step} {
        set stop [expr {$t_first + $t_ref + $t_max_rf + ($step + 1) * $t_step}]
        lappend steps [list [expr {$p_start_dbm + $step * $p_step_db}] [expr {$stop - $t_window}] $stop]
    }
    return $steps
}

# Return the gain over a window and the drift from its first half to its second
proc compression::window_gain {table f_rf r_load power start stop} {
    set time [dict get $table time]
    set vout [dict get $table vout]
    set middle [expr {0.5 * ($start + $stop)}]
    set gains {}
    foreach {from to} [list $start $stop $start $middle $middle $stop] {
        set amplitude [measure::dft_amplitude $time $vout $f_rf $from $to]
        lappend gains [expr {[measure::power_dbm $amplitude $r_load] - $power}]
    }
    lassign $gains gain first second
    list $gain [expr {$second - $first}]
}

# List the words of the run: every 2-bit word, or the core word with the swap straight and crossed
proc compression::words {folder} {
    set word_bits [dict get [measure::read_parameters [file join $folder run.log] {word_bits}] word_bits]
    if {$word_bits == 2} {
        return {00 01 10 11}
    }
    if {$word_bits != 3} {
        measure::fail "word_bits = $word_bits must be 2 or 3"
    }
    set core_word [dict get [measure::read_parameters [file join $folder run.log] {core_word}] core_word]
    if {$core_word != round($core_word) || $core_word < 0 || $core_word > 3} {
        measure::fail "core_word = $core_word must be a whole number from 0 to 3"
    }
    set core [format %02b [expr {int(round($core_word))}]]
    return [list 0$core 1$core]
}

# Return how many steps, from the reference, the P1dB reads
proc compression::steps_read {gains} {
    set target [expr {[lindex $gains 0] - 1.0}]
    set count 1
    foreach gain [lrange $gains 1 end] {
        incr count
        if {$gain <= $target} {
            break
        }
    }
    return $count
}

# Return the switch voltages of every step, worst over the states, and the figures at the stated
# maximum RF input, the second step
proc compression::switch_figures {folder steps states} {
    set plan [measure::read_parameters [file join $folder run.log] {t_peak t_window}]
    dict with plan {}
    if {$t_peak <= 0 || $t_peak > $t_window} {
        measure::fail "t_peak = $t_peak s must be positive and fit inside t_window = $t_window s, where the steps have settled"
    }
    set inputs [lmap step $steps {lindex $step 0}]
    set stated 1
    set devices [switches::devices [file join $folder run.log]]
    set nodes [switches::nodes $devices]

    # Read every step of every state, keeping the worst state of each quantity
    set worst [lrepeat [llength $steps] {}]
    foreach state $states {
        set table [measure::read_table [file join $folder switches_$state.dat] $nodes]
        set index 0
        foreach step $steps {
            lassign $step power start stop
            try {
                set result [switches::window $table $devices [expr {$stop - $t_peak}] $stop]
            } trap MEASURE message {
                measure::fail [format "state %s, %g dBm: %s" $state $power $message]
            }
            set merged [lindex $worst $index]
            dict for {quantity entry} $result {
                lassign $entry value device
                if {![dict exists $merged $quantity] || $value > [lindex [dict get $merged $quantity] 0]} {
                    dict set merged $quantity [list $value "$device in $state"]
                }
            }
            lset worst $index $merged
            incr index
        }
    }

    # Print each step and find where the judged voltages reach the kit's range
    set figures {}
    set judged {}
    set forward {}
    set index 0
    foreach power $inputs result $worst {
        lassign [switches::judged $result] top top_forward
        lappend judged [lindex $top 0]
        lappend forward [lindex $top_forward 0]
        puts stderr [format "compression_post: %g dBm: largest judged %.3f V (%s of %s), forward %.3f V (%s of %s), on gate %.3f V" \
            $power {*}$top {*}$top_forward [lindex [dict get $result gate_on] 0]]
        lappend figures switch${index}_dbm $power
        foreach quantity $switches::quantities {
            lappend figures switch${index}_${quantity}_v [lindex [dict get $result $quantity] 0]
        }
        incr index
    }
    lappend figures switch_judged_v [lindex $judged $stated] switch_forward_v [lindex $forward $stated]

    set crossings {}
    foreach values [list $judged $forward] limit [list $switches::limit_v $switches::forward_limit_v] {
        set crossing [switches::crossing $inputs $values $limit]
        if {$crossing ne ""} {
            lappend crossings $crossing
        }
    }
    if {[llength $crossings]} {
        set crossing [tcl::mathfunc::min {*}$crossings]
        if {$crossing == [lindex $inputs 0]} {
            puts stderr "compression_post: the judged voltages are past the kit's range at the first step, so the crossing is an upper bound"
        }
        lappend figures switch_crossing_dbm $crossing
    } else {
        puts stderr [format "compression_post: no judged voltage reaches the kit's range up to %g dBm" [lindex $inputs end]]
        lappend figures switch_crossing_above_dbm [lindex $inputs end]
    }
    return $figures
}

measure::main compression_post {
    set folder [measure::run_folder $argv]
    set plan [measure::read_parameters [file join $folder run.log] $compression::plan_names]
    set steps [compression::steps $plan]
    dict with plan {}
    puts stderr "compression_post: reference at $p_ref_dbm dBm, stated maximum at $p_max_rf_dbm dBm, [expr {[llength $steps] - 2}] steps from $p_start_dbm dBm by $p_step_db dB"

    set figures {}
    set worst {}
    set worst_drift 0.0
    set states [compression::words $folder]
    foreach state $states {
        set table [measure::read_table [file join $folder compression_$state.dat] {vout}]
        puts stderr "compression_post: state $state, [llength [dict get $table time]] samples"

        try {
            # Measure the gain of every step
            set inputs {}
            set gains {}
            set drifts {}
            foreach step $steps {
                lassign $step power start stop
                lassign [compression::window_gain $table $f_rf $r_load $power $start $stop] gain drift
                lappend inputs $power
                lappend gains $gain
                lappend drifts $drift
            }

            # Check that the steps the figure reads had settled
            set read [compression::steps_read $gains]
            foreach power [lrange $inputs 0 $read-1] drift [lrange $drifts 0 $read-1] {
                if {abs($drift) > $compression::drift_limit_db} {
                    measure::fail [format "gain moves %.4f dB across the window at %g dBm, more than %g dB, so the step is held too briefly" \
                        $drift $power $compression::drift_limit_db]
                }
                set worst_drift [expr {max($worst_drift, abs($drift))}]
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

        # Interpolation across the gap above the reference reads low, because compression grows faster than linearly.
        if {$p1db < $p_start_dbm} {
            puts stderr [format "compression_post: state %s compresses 1 dB below the first step, so its P1dB %.2f dBm is a lower bound" $state $p1db]
        }
        lappend figures p1db_${state}_dbm $p1db gain_${state}_db [lindex $gains 0]
        lappend worst $p1db
    }
    if {![llength $worst]} {
        measure::fail "no state compresses up to the last step, [lindex $inputs end] dBm"
    }
    lappend figures p1db_dbm [measure::worst $worst min] window_drift_db $worst_drift
    lappend figures {*}[compression::switch_figures $folder $steps $states]
}
