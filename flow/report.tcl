#!/usr/bin/env tclsh
# Flow figures from the routed sequencer's reports

namespace eval flow_report {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable rules {
        {max slew violation count}
        {max fanout violation count}
        {max cap violation count}
        {antenna net violation count}
    }
}

proc flow_report::fail {message} {
    return -code error -errorcode {MEASURE FAIL} $message
}

proc flow_report::read_text {path} {
    if {![file isfile $path]} {
        fail "report $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Split a report into its sections, titled by lines that begin with "== "
proc flow_report::sections {text} {
    set found {}
    set title ""
    foreach line [split $text \n] {
        if {[regexp {^== (.+)$} $line -> heading]} {
            set title [string trim $heading]
            if {[dict exists $found $title]} {
                fail "section '$title' appears twice"
            }
            dict set found $title {}
        } elseif {$title ne ""} {
            dict lappend found $title $line
        } elseif {[string trim $line] ne ""} {
            fail "line '$line' stands before the first section"
        }
    }
    return $found
}

proc flow_report::section {sections title} {
    if {![dict exists $sections $title]} {
        fail "section '$title' is missing"
    }
    dict get $sections $title
}

# Read the least slack of an OpenSTA slack_only table
proc flow_report::worst_group_slack {title lines} {
    variable number
    set rows [lsearch -all -inline -not -regexp $lines {^\s*$}]
    if {[llength $rows] < 3 || ![regexp {^Group\s+Slack$} [string trim [lindex $rows 0]]]
            || ![regexp {^-+$} [string trim [lindex $rows 1]]]} {
        fail "section '$title' holds no slack table"
    }
    set slacks {}
    foreach row [lrange $rows 2 end] {
        if {![regexp {^(\S.*?)\s+(\S+)$} [string trim $row] -> group slack]
                || ![regexp $number $slack]} {
            fail "section '$title': can't read '[string trim $row]'"
        }
        lappend slacks $slack
    }
    tcl::mathfunc::min {*}$slacks
}

# Add up the design rule and antenna violation counts
proc flow_report::rule_violations {lines} {
    variable rules
    set counts {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(.*\S)\s+(\S+)$} $line -> name count]
                || $name ni $rules || ![string is entier -strict $count] || $count < 0} {
            fail "section 'design rules': can't read '$line'"
        }
        if {[dict exists $counts $name]} {
            fail "section 'design rules' gives '$name' twice"
        }
        dict set counts $name $count
    }
    set total 0
    foreach name $rules {
        if {![dict exists $counts $name]} {
            fail "section 'design rules' has no '$name'"
        }
        incr total [dict get $counts $name]
    }
    return $total
}

# Read the violations that the detailed router left, from the last count in its log
proc flow_report::route_violations {text} {
    set counts [regexp -all -inline -line {Number of violations = ([^.\s]*)\.?\s*$} $text]
    if {![llength $counts]} {
        fail "the detailed route log gives no violation count"
    }
    set count [lindex $counts end]
    if {![string is entier -strict $count] || $count < 0} {
        fail "the detailed route log gives a violation count of '$count'"
    }
    return $count
}

# Combine the report and the route log into the figures
proc flow_report::figures {report route_log {corners {slow fast}}} {
    set sections [sections $report]
    set setup {}
    set hold {}
    foreach corner $corners {
        lappend setup [worst_group_slack "setup $corner" [section $sections "setup $corner"]]
        lappend hold [worst_group_slack "hold $corner" [section $sections "hold $corner"]]
    }
    set violations [expr {[rule_violations [section $sections "design rules"]]
        + [route_violations $route_log]}]
    list violations $violations \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns [tcl::mathfunc::min {*}$hold]
}

# Read the figures of a flow run in a work folder
proc flow_report::read_run {work {design sequencer}} {
    set folder [file join sky130hd $design base]
    set report [read_text [file join $work reports $folder 6_sequencer.rpt]]
    set route_log [read_text [file join $work logs $folder 5_2_route.log]]
    figures $report $route_log
}

proc flow_report::print {figures} {
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: report.tcl WORK_HOME ?DESIGN?"
        exit 2
    }
    if {[catch {flow_report::print [flow_report::read_run {*}$argv]} message]} {
        puts stderr "flow report: FAIL: $message"
        exit 1
    }
}
