# Logic bench summaries

namespace eval logic_summary {
    variable prefixes {bench sequencer_bench reset sequencer_reset}
    variable patterns {
        bench {^sequencer_bench: (\d+) checks, (\d+) failures$}
        reset {^sequencer_reset: (\d+) samples, (\d+) unknown outputs$}
    }
}

proc logic_summary::fail {message} {
    return -code error -errorcode {LOGIC FAIL} $message
}

# Return {checks count} from the one summary line of a run's log
#
# Any other line that starts with the summary's prefix is a garbled summary,
# and a run with no checks has tested nothing.
proc logic_summary::read_log {path kind} {
    variable prefixes
    variable patterns
    if {![dict exists $patterns $kind]} {
        fail "unknown run kind $kind, expected bench or reset"
    }
    if {![file exists $path]} {
        fail "log $path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set prefix "[dict get $prefixes $kind]: "
    set summaries {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp -- [dict get $patterns $kind] $line -> checks count]} {
            lappend summaries [list $checks $count]
        } elseif {[string match "$prefix*" $line] && [regexp {checks|samples|failures|unknown} $line]} {
            fail "$path: garbled summary line: $line"
        }
    }
    if {[llength $summaries] == 0} {
        fail "$path: no summary line, so the run did not finish"
    }
    if {[llength $summaries] > 1} {
        fail "$path: [llength $summaries] summary lines, expected one"
    }
    lassign [lindex $summaries 0] checks count
    if {$checks == 0} {
        fail "$path: summary reports no checks"
    }
    return [list [scan $checks %d] [scan $count %d]]
}

# Return the two figures from the bench logs and the reset logs
proc logic_summary::tally {bench_logs reset_logs} {
    if {![llength $bench_logs] || ![llength $reset_logs]} {
        fail "need at least one bench log and one reset log"
    }
    set failures 0
    foreach path $bench_logs {
        incr failures [lindex [read_log $path bench] 1]
    }
    set unknown_outputs 0
    foreach path $reset_logs {
        incr unknown_outputs [lindex [read_log $path reset] 1]
    }
    return [list failures $failures unknown_outputs $unknown_outputs]
}
