#!/usr/bin/env tclsh
# Phase states of the whole circuit

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval function {}

# Read the word of each state: 00 to 11 in turn for two bits, the order the deck prints for three
proc function::words {folder} {
    set log [file join $folder run.log]
    set word_bits [dict get [measure::read_parameters $log {word_bits}] word_bits]
    if {$word_bits == 2} {
        return {0 1 2 3}
    }
    if {$word_bits != 3} {
        measure::fail "word_bits = $word_bits must be 2 or 3"
    }
    set names [lmap state {0 1 2 3 4 5 6 7} {string cat word_ $state}]
    set words [lmap {name value} [measure::read_parameters $log $names] {expr {int(round($value))}}]
    if {[lsort -integer $words] ne {0 1 2 3 4 5 6 7}} {
        measure::fail "the words [join $words {, }] must hold each of 0 to 7 once"
    }
    if {[lindex $words 0] != 3} {
        measure::fail "the first word is [lindex $words 0], but wake-up is read from word 3 (135 deg)"
    }
    return $words
}

measure::main function_post {
    set folder [measure::run_folder $argv]
    set words [function::words $folder]
    set count [llength $words]
    set changes [lmap state [lrange $words 1 end] {incr index; string cat t_word $index}]
    set parameters [measure::read_parameters [file join $folder run.log] [list f_rf vdd t_en {*}$changes t_end]]
    dict with parameters {}
    set table [measure::read_table [file join $folder function.dat] {vin vout ready}]
    set time [dict get $table time]
    puts stderr "function_post: $count words, [llength $time] samples from $folder"

    # Bound the states
    set bounds [list $t_en {*}[lmap name $changes {set $name}] $t_end]
    foreach earlier [lrange $bounds 0 end-1] later [lrange $bounds 1 end] {
        if {$later <= $earlier} {
            measure::fail "state times must rise: t_en, [join $changes {, }], t_end = [join $bounds {, }]"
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
    set windows {}
    for {set state 0} {$state < $count} {incr state} {
        set start [lindex $bounds $state]
        set end [lindex $bounds $state+1]
        set name "state [format %0*b [expr {$count == 8 ? 3 : 2}] [lindex $words $state]]"

        try {
            # Find the one ready rise of this state
            set rise [lmap t $rises {if {$t < $start || $t >= $end} continue; set t}]
            if {[llength $rise] != 1} {
                measure::fail [format "%d ready rises from %.3f ns to %.3f ns, expected exactly one" \
                    [llength $rise] [expr {$start * 1e9}] [expr {$end * 1e9}]]
            }

            # Average the phase while ready is high, short of the next word change
            set stop [expr {$state < $count - 1 ? $end - 5e-9 : $end + 1e-3 / $f_rf}]
            foreach fall $falls {
                if {$fall > $rise && $fall < $stop} {
                    set stop $fall
                    break
                }
            }
            set phase [measure::window_phase $cycles $rise $stop "ready high"]
            lappend phases $phase
            lappend windows [list $rise $stop]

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

    # Order the phases by word
    set by_word [lrepeat $count 0.0]
    foreach word $words phase $phases {
        lset by_word $word $phase
    }
    set figures [list rms_phase_error_deg [measure::rms_phase_error $by_word 45.0]]
    foreach relative [lrange [measure::relative_phases $by_word] 1 end] word [lrange [lsort -integer $words] 1 end] {
        lappend figures rel_phase_${word}_deg $relative
    }
    for {set state 0} {$state < $count} {incr state} {
        lappend figures settle_margin_${state}_ns [lindex $margins $state]
    }
    lappend figures settle_margin_min_ns [measure::worst $margins min]
    set state 0
    foreach settling $settlings {
        lappend figures settling_[incr state]_ns $settling
    }
    lappend figures settling_max_ns [measure::worst $settlings max]

    # Read wake-up from the first state, whose word steps the phase 135 deg
    if {$count == 8} {
        set wake [dict get [measure::read_parameters [file join $folder run.log] {t_clk hold_cycles}]]
        lassign [lindex $windows 0] final_start final_stop
        lappend figures {*}[measure::wake_up $cycles $f_rf $t_en [dict get $wake t_clk] [dict get $wake hold_cycles] \
            $final_start $final_stop]
    }
    set figures
}
