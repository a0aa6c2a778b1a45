#!/usr/bin/env tclsh
# Switch voltages through a word change

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] switches.tcl]

namespace eval hot_switching {
    variable plan_names {f_rf p_max_rf_dbm t_switch t_before t_stop}

    # steady windows before the change and at the end of the record
    variable steady 5e-9
}

# Return the words the deck ran from, in order
proc hot_switching::words {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set words [lmap {line word} [regexp -all -inline -line {^hot switching run from word ([01]+)\s*$} $text] {set word}]
    if {![llength $words]} {
        measure::fail "$log: no hot switching run is listed"
    }
    return $words
}

# Return the complement of a word, the word that every bit flips to
proc hot_switching::complement {word} {
    string map {0 1 1 0} $word
}

# Return the worst of each quantity over one-period windows from start to stop, as {value device time}
#
# One period at a time lets each device count as on or off while its gate moves. Near the inverters'
# crossover every device can count as on, so such a period gives no off-gate voltage.
proc hot_switching::through {table devices f_rf start stop} {
    set period [expr {1.0 / $f_rf}]
    set worst {}
    set count [expr {int(floor(($stop - $start) / $period + 1e-9))}]
    if {$count < 1} {
        measure::fail [format "%.3f ns to %.3f ns is shorter than one RF period" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {$start + $index * $period}]
        set result [switches::window $table $devices $from [expr {$from + $period}] 1]
        dict for {quantity entry} $result {
            lassign $entry value device
            if {![dict exists $worst $quantity] || $value > [lindex [dict get $worst $quantity] 0]} {
                dict set worst $quantity [list $value $device $from]
            }
        }
    }
    foreach quantity $switches::quantities {
        if {![dict exists $worst $quantity]} {
            measure::fail [format "%s can't be read: no period from %.3f ns to %.3f ns has a device in its state" \
                $quantity [expr {$start * 1e9}] [expr {$stop * 1e9}]]
        }
    }
    return $worst
}

measure::main hot_switching_post {
    set folder [measure::run_folder $argv]
    set log [file join $folder run.log]
    set plan [measure::read_parameters $log $hot_switching::plan_names]
    dict with plan {}
    set steady $hot_switching::steady
    if {$t_before < $steady || $t_stop - $t_switch < 2 * $steady} {
        measure::fail "t_before = $t_before s and the record after t_switch must each hold the $steady s steady window"
    }
    set devices [switches::devices $log]
    set nodes [switches::nodes $devices]
    puts stderr [format "hot_switching_post: %d switch devices at %g dBm, change at %g ns" [llength $devices] $p_max_rf_dbm [expr {$t_switch * 1e9}]]

    set figures [list p_max_rf_dbm $p_max_rf_dbm]
    set judged_all {}
    set forward_all {}
    foreach word [hot_switching::words $log] {
        set change ${word}_[hot_switching::complement $word]
        set table [measure::read_table [file join $folder hot_switching_$word.dat] $nodes]
        try {
            set before [switches::window $table $devices [expr {$t_switch - $steady}] $t_switch]
            set after [switches::window $table $devices [expr {$t_stop - $steady}] $t_stop]
            set through [hot_switching::through $table $devices $f_rf $t_switch [expr {$t_stop - $steady}]]
        } trap MEASURE message {
            measure::fail "change $change: $message"
        }

        # Print the steady states and the peaks through the change
        foreach {label result} [list before $before after $after] {
            lassign [switches::judged $result] top top_forward
            lappend figures hot_${change}_${label}_judged_v [lindex $top 0] hot_${change}_${label}_forward_v [lindex $top_forward 0]
        }
        foreach quantity $switches::quantities {
            lassign [dict get $through $quantity] value device time
            lappend figures hot_${change}_${quantity}_v $value
            puts stderr [format "hot_switching_post: %s: %s %.3f V (%s) at %.2f ns after the change" \
                $change $quantity $value $device [expr {($time - $t_switch) * 1e9}]]
        }
        set judged [tcl::mathfunc::max {*}[lmap quantity $switches::judged {lindex [dict get $through $quantity] 0}]]
        set forward [tcl::mathfunc::max {*}[lmap quantity $switches::judged_forward {lindex [dict get $through $quantity] 0}]]
        lappend figures hot_${change}_judged_v $judged hot_${change}_forward_v $forward
        lappend judged_all $judged
        lappend forward_all $forward
    }
    lappend figures hot_judged_v [tcl::mathfunc::max {*}$judged_all] hot_forward_v [tcl::mathfunc::max {*}$forward_all]
}
