# Flow figures from the routed sequencer's reports

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow report.tcl]
source [file join $here cases waveforms.tcl]

proc case {name} {
    flow_report::read_text [file join $::here cases $name]
}

proc figures {report route_log} {
    flow_report::figures [case $report] [case $route_log]
}

# Known answers

test routed-1 {figures of a routed run, worst setup and hold both at fast} -body {
    figures flow_report_routed.rpt flow_route_clean.log
} -result {violations 0 setup_slack_ns 5.0609 hold_slack_ns 0.1006}

test route-log-1 {the last count of the router wins over earlier ones} -body {
    list [flow_report::route_violations [case flow_route_clean.log]] \
        [flow_report::route_violations [case flow_route_left.log]]
} -result {0 5}

test violations-1 {design rule, antenna and routing violations add up} -body {
    dict get [figures flow_report_slow_worse.rpt flow_route_left.log] violations
} -result 9

# Worst of the two corners

test worst-corner-1 {slow corner worst, negative hold slack kept negative} -body {
    lrange [figures flow_report_slow_worse.rpt flow_route_clean.log] 2 end
} -result {setup_slack_ns 3.2000 hold_slack_ns -0.2500}

test worst-corner-2 {fast corner worst gives the same figures} -body {
    lrange [figures flow_report_fast_worse.rpt flow_route_clean.log] 2 end
} -result {setup_slack_ns 3.2000 hold_slack_ns -0.2500}

test worst-corner-3 {the corners are taken in either order} -body {
    set report [case flow_report_slow_worse.rpt]
    lrange [flow_report::figures $report [case flow_route_clean.log] {fast slow}] 2 end
} -result {setup_slack_ns 3.2000 hold_slack_ns -0.2500}

# Missing and garbled reports

test missing-1 {a report without its hold section at fast fails} -body {
    figures flow_report_no_hold.rpt flow_route_clean.log
} -returnCodes error -result {section 'hold fast' is missing}

test missing-2 {a section without a slack table fails} -body {
    figures flow_report_no_paths.rpt flow_route_clean.log
} -returnCodes error -result {section 'setup fast' holds no slack table}

test missing-3 {a design rule section without the antenna count fails} -body {
    set report [string map {"antenna net violation count 0\n" ""} [case flow_report_routed.rpt]]
    flow_report::figures $report [case flow_route_clean.log]
} -returnCodes error -result {section 'design rules' has no 'antenna net violation count'}

test missing-4 {a route log without a violation count fails} -body {
    figures flow_report_routed.rpt flow_route_no_count.log
} -returnCodes error -result {the detailed route log gives no violation count}

test missing-5 {a run folder without reports fails} -body {
    flow_report::read_run [waveforms::folder flow_report_empty]
} -returnCodes error -match glob -result {report */6_sequencer.rpt is missing}

test garbled-1 {a slack that is not a number fails} -body {
    figures flow_report_garbled.rpt flow_route_clean.log
} -returnCodes error -result {section 'setup slow': can't read 'clk                                    15.1O57'}

test garbled-2 {a count that is not a whole number fails} -body {
    set report [string map {"max cap violation count 0" "max cap violation count 0.5"} \
        [case flow_report_routed.rpt]]
    flow_report::figures $report [case flow_route_clean.log]
} -returnCodes error -result {section 'design rules': can't read 'max cap violation count 0.5'}

test garbled-3 {a route count cut short fails} -body {
    flow_report::route_violations "\[INFO DRT-0199\]   Number of violations = ."
} -returnCodes error -result {the detailed route log gives a violation count of ''}

test garbled-4 {a section given twice fails} -body {
    set report [case flow_report_routed.rpt]
    flow_report::figures "$report\n[string range $report 0 [string first "== hold slow" $report]-1]" \
        [case flow_route_clean.log]
} -returnCodes error -result {section 'setup slow' appears twice}

# Run folders of either design

# Put a report and a route log where the flow writes them for one design
proc run_folder {folder design report route_log} {
    set reports [file join $folder reports sky130hd $design base]
    set logs [file join $folder logs sky130hd $design base]
    file mkdir $reports $logs
    file copy -force [file join $::here cases $report] [file join $reports 6_sequencer.rpt]
    file copy -force [file join $::here cases $route_log] [file join $logs 5_2_route.log]
}

test design-1 {the 3-bit design read from its own folder} -body {
    set folder [waveforms::folder flow_report_design3]
    run_folder $folder sequencer3 flow_report_routed.rpt flow_route_clean.log
    flow_report::read_run $folder sequencer3
} -result {violations 0 setup_slack_ns 5.0609 hold_slack_ns 0.1006}

test design-2 {each design keeps its own figures in a shared work folder} -body {
    set folder [waveforms::folder flow_report_both]
    run_folder $folder sequencer flow_report_slow_worse.rpt flow_route_left.log
    run_folder $folder sequencer3 flow_report_routed.rpt flow_route_clean.log
    list [flow_report::read_run $folder] [flow_report::read_run $folder sequencer3]
} -result {{violations 9 setup_slack_ns 3.2000 hold_slack_ns -0.2500} {violations 0 setup_slack_ns 5.0609 hold_slack_ns 0.1006}}

test design-3 {the same, with the designs' reports exchanged} -body {
    set folder [waveforms::folder flow_report_exchanged]
    run_folder $folder sequencer flow_report_routed.rpt flow_route_clean.log
    run_folder $folder sequencer3 flow_report_slow_worse.rpt flow_route_left.log
    list [flow_report::read_run $folder sequencer] [flow_report::read_run $folder sequencer3]
} -result {{violations 0 setup_slack_ns 5.0609 hold_slack_ns 0.1006} {violations 9 setup_slack_ns 3.2000 hold_slack_ns -0.2500}}

test design-4 {a folder with only the 2-bit run gives no 3-bit figures} -body {
    set folder [waveforms::folder flow_report_only2]
    run_folder $folder sequencer flow_report_routed.rpt flow_route_clean.log
    flow_report::read_run $folder sequencer3
} -returnCodes error -match glob -result {report */sequencer3/base/6_sequencer.rpt is missing}

test design-5 {a 3-bit run without its route log fails} -body {
    set folder [waveforms::folder flow_report_no_log3]
    run_folder $folder sequencer3 flow_report_routed.rpt flow_route_clean.log
    file delete [file join $folder logs sky130hd sequencer3 base 5_2_route.log]
    flow_report::read_run $folder sequencer3
} -returnCodes error -match glob -result {report */sequencer3/base/5_2_route.log is missing}

waveforms::cleanup
cleanupTests
