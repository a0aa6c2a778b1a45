# Routed sequencer reports and netlist

# The flow sources this file inside a procedure, so its names live in a namespace
namespace eval ::sequencer_finish {
    variable report [file join $::env(REPORTS_DIR) 6_sequencer.rpt]
    file delete $report
}

proc ::sequencer_finish::line {text} {
    variable report
    set handle [open $report a]
    puts $handle $text
    close $handle
}

# Report the worst slack of each path group at each corner
foreach corner $::env(CORNERS) {
    ::sequencer_finish::line "== setup $corner"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4 \
        >> $::sequencer_finish::report
    ::sequencer_finish::line "== hold $corner"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4 \
        >> $::sequencer_finish::report
}

# Count design rule and antenna violations
::sequencer_finish::line "== design rules"
::sequencer_finish::line "max slew violation count [sta::max_slew_violation_count]"
::sequencer_finish::line "max fanout violation count [sta::max_fanout_violation_count]"
::sequencer_finish::line "max cap violation count [sta::max_capacitance_violation_count]"
::sequencer_finish::line "antenna net violation count [check_antennas]"

# Write the netlist with the kit's cells as masters
write_cdl -masters $::env(CELL_SPICE) [file join $::env(RESULTS_DIR) 6_final.cdl]
