#!/usr/bin/env tclsh
# Phase states of the whole circuit

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main function_post {
    set folder [measure::run_folder $argv]
    set parameters [measure::read_parameters [file join $folder run.log] {f_rf vdd t_en t_word1 t_word2 t_word3 t_end}]
    dict with parameters {}
    set table [measure::read_table [file join $folder function.dat] {vin vout ready}]
    set time [dict get $table time]
    puts stderr "function_post: [llength $time] samples from $folder"

    # Bound the four states
    set bounds [list $t_en $t_word1 $t_word2 $t_word3 $t_end]
    foreach earlier [lrange $bounds 0 end-1] later [lrange $bounds 1 end] {
        if {$later <= $earlier} {
            measure::fail "state times must rise: t_en, t_word1, t_word2, t_word3, t_end = [join $bounds {, }]"
        }
    }
    if {[lindex $time end] < $t_end - 1e-3 / $f_rf} {
        measure::fail [format "record ends at %.3f ns, before t_end = %.3f ns" [expr {[lindex $time end] * 1e9}] [expr {$t_end * 1e9}]]
    }

    # Phase every output cycle
    set cycles [measure::cycle_phases $f_rf \
        [measure::rising_crossings $time [dict get $table vin]] \
        [measure::rising_crossings $time [dict get $table vout]]]
    set rises [measure::rising_crossings $time [dict get $table ready] [expr {$vdd / 2.0}]]
    set falls [measure::falling_crossings $time [dict get $table ready] [expr {$vdd / 2.0}]]

    set phases {}
    set margins {}
    set settlings {}
    for {set state 0} {$state < 4} {incr state} {
        set start [lindex $bounds $state]
        set end [lindex $bounds $state+1]
        set name [format "state %d%d" [expr {$state >> 1}] [expr {$state & 1}]]

        try {
            # Find the one ready rise of this state
            set rise [lmap t $rises {if {$t < $start || $t >= $end} continue; set t}]
            if {[llength $rise] != 1} {
                measure::fail [format "%d ready rises from %.3f ns to %.3f ns, expected exactly one" \
                    [llength $rise] [expr {$start * 1e9}] [expr {$end * 1e9}]]
            }

            # Average the phase while ready is high, short of the next word change
            set stop [expr {$state < 3 ? $end - 5e-9 : $end + 1e-3 / $f_rf}]
            foreach fall $falls {
                if {$fall > $rise && $fall < $stop} {
                    set stop $fall
                    break
                }
            }
            set phase [measure::window_phase $cycles $rise $stop "ready high"]
            lappend phases $phase

            # Find when the phase settled
            set settled [measure::settled_from [measure::cycles_within $cycles $start $end] $phase 2.0]
            lappend margins [expr {($rise - $settled) * 1e9}]

            # Time the settling from the edge that applied the word, where ready fell
            if {$state > 0} {
                set fall [lmap t $falls {if {$t < $start || $t >= $rise} continue; set t}]
                if {[llength $fall] != 1} {
                    measure::fail [format "%d ready falls from %.3f ns to the ready rise at %.3f ns, expected exactly one" \
                        [llength $fall] [expr {$start * 1e9}] [expr {$rise * 1e9}]]
                }
                lappend settlings [expr {($settled - [lindex $fall 0]) * 1e9}]
            }
        } trap MEASURE message {
            measure::fail "$name: $message"
        }
    }

    set figures [list rms_phase_error_deg [measure::rms_phase_error $phases 45.0]]
    foreach relative [lrange [measure::relative_phases $phases] 1 end] state {1 2 3} {
        lappend figures rel_phase_${state}_deg $relative
    }
    foreach margin $margins state {0 1 2 3} {
        lappend figures settle_margin_${state}_ns $margin
    }
    lappend figures settle_margin_min_ns [measure::worst $margins min]
    foreach settling $settlings state {1 2 3} {
        lappend figures settling_${state}_ns $settling
    }
    lappend figures settling_max_ns [measure::worst $settlings max]
}
