#!/usr/bin/env tclsh
# Supply reach of macro LEFs

namespace eval supply_reach_run {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here supply_reach.tcl]
    variable timeout 300
}

proc supply_reach_run::fail {message} {
    return -code error -errorcode {MEASURE FAIL} $message
}

# Read the offset lines and the verdict that one run printed
proc supply_reach_run::read_output {text} {
    set result [dict create macro "" placed "" rows {} verdict "" message ""]
    foreach line [split $text \n] {
        if {[string match offset* $line]} {
            if {![regexp {^offset (\d+\.\d\d) um vdd (\d+) vss (\d+)$} $line -> offset vdd vss]} {
                fail "can't read '$line'"
            }
            if {[dict exists $result rows $offset]} {
                fail "offset $offset appears twice"
            }
            dict set result rows $offset [list vdd $vdd vss $vss]
        } elseif {[regexp {^supply reach: placing (\S+) at (\d+) offsets$} $line -> macro placed]} {
            dict set result macro $macro
            dict set result placed $placed
        } elseif {[regexp {^supply reach (PASS|FAIL): (.*)$} $line -> verdict message]} {
            if {[dict get $result verdict] ne ""} {
                fail "the run gives two verdicts"
            }
            dict set result verdict $verdict
            dict set result message $message
        } elseif {[string match "supply reach*" $line] && ![string match "supply reach: *" $line]} {
            fail "can't read '$line'"
        }
    }
    return $result
}

# Check that the verdict, the exit status and the counts agree
proc supply_reach_run::judge {output status} {
    set verdict [dict get $output verdict]
    if {$verdict eq ""} {
        fail "the run stopped without a verdict (exit status $status)"
    }
    if {$verdict eq "FAIL"} {
        if {$status == 0} {
            fail "the run failed with exit status 0"
        }
        return $output
    }
    if {$status != 0} {
        fail "the run passed with exit status $status"
    }
    set rows [dict get $output rows]
    if {[dict get $output placed] eq "" || [dict size $rows] != [dict get $output placed]} {
        fail "the run gave [dict size $rows] offset lines for [dict get $output placed] offsets"
    }
    dict for {offset counts} $rows {
        dict for {pin count} $counts {
            if {$count == 0} {
                fail "the run passed with no via to $pin at offset $offset"
            }
        }
    }
    return $output
}

# Run the floorplan test on one LEF, echoing its own lines and keeping the whole log
proc supply_reach_run::run {lef log} {
    variable script
    variable timeout
    if {![file isfile $lef]} {
        fail "LEF $lef is missing"
    }
    foreach tool {openroad timeout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
    file mkdir [file dirname $log]
    set saved [array get ::env MACRO_LEF]
    set ::env(MACRO_LEF) [file normalize $lef]
    set channel [open |[list timeout $timeout openroad -threads 1 -exit -no_init $script 2>@1] r]
    array unset ::env MACRO_LEF
    array set ::env $saved

    set text ""
    set handle [open $log w]
    while {[gets $channel line] >= 0} {
        puts $handle $line
        append text $line \n
        if {[regexp {^(supply reach|offset |\[ERROR )} $line]} {
            puts $line
            flush stdout
        }
    }
    close $handle
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "openroad did not run ($message)"
        }
        set status [lindex $code 2]
    }
    if {$status == 124} {
        fail "the run timed out after $timeout s"
    }
    judge [read_output $text] $status
}

proc supply_reach_run::main {arguments} {
    set folder [file join build supply_reach]
    if {[lindex $arguments 0] eq "--log-dir"} {
        set folder [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![llength $arguments] || $folder eq ""} {
        puts stderr "usage: supply_reach_run.tcl ?--log-dir folder? macro.lef ..."
        exit 2
    }

    # Run every LEF, so that each one's result is seen
    set failed 0
    set summary {}
    foreach lef $arguments {
        set log [file join $folder [file rootname [file tail $lef]].log]
        puts "== supply reach of $lef (log $log)"
        flush stdout
        if {[catch {run $lef $log} output]} {
            lappend summary "$lef: ERROR $output"
            incr failed
        } elseif {[dict get $output verdict] eq "FAIL"} {
            lappend summary "$lef: FAIL [dict get $output message]"
            incr failed
        } else {
            lappend summary "$lef: PASS"
        }
    }
    puts "== supply reach summary"
    puts [join $summary \n]
    exit [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    supply_reach_run::main $::argv
}
