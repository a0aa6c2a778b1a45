# Logic bench summaries and runner

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches logic logic_summary.tcl]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] logic_bench_tests_[pid]]
file delete -force $scratch
file mkdir $scratch

proc case_logs {args} {
    lmap name $args {file join $::cases $name.log}
}

# Return the error message of a failed read, or "no error"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "LOGIC"} {
            return $message
        }
        return "not a refusal: $message"
    }
    return "no error"
}

# Run the runner in a folder of its own, returning status, stdout and stderr
proc run_bench {name args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root benches logic logic_bench.tcl] \
        {*}$args > $folder/stdout.txt 2> $folder/stderr.txt} message]
    unset ::env(SIGNOFF_DIR)
    set result [dict create status $status]
    foreach stream {stdout stderr} {
        set handle [open $folder/$stream.txt]
        dict set result $stream [string trim [read $handle]]
        close $handle
    }
    return $result
}

test logic-1 {known answer, every log counted once} -body {
    logic_summary::tally [case_logs logic_bench_one logic_bench_two logic_bench_four] \
        [case_logs logic_reset_eight logic_reset_sixteen]
} -result {failures 7 unknown_outputs 24}

test logic-2 {failures and unknown outputs kept apart} -body {
    list [logic_summary::tally [case_logs logic_bench_four] [case_logs logic_reset_eight]] \
        [logic_summary::tally [case_logs logic_bench_one] [case_logs logic_reset_sixteen]]
} -result {{failures 4 unknown_outputs 8} {failures 1 unknown_outputs 16}}

test logic-3 {checks and count of one run} -body {
    list [logic_summary::read_log [lindex [case_logs logic_bench_two] 0] bench] \
        [logic_summary::read_log [lindex [case_logs logic_reset_sixteen] 0] reset]
} -result {{1447 2} {71 16}}

test logic-4 {bench log read as a reset log is refused} -body {
    string match "*no summary line*" [refusal {logic_summary::read_log [lindex [case_logs logic_bench_one] 0] reset}]
} -result 1

test logic-5 {garbled summary line is refused} -body {
    string match "*garbled summary line: sequencer_bench: 11378 checks, two failures" \
        [refusal {logic_summary::tally [case_logs logic_bench_one logic_bench_garbled] [case_logs logic_reset_eight]}]
} -result 1

test logic-6 {run stopped without its summary is refused} -body {
    string match "*logic_bench_stopped.log: no summary line*" \
        [refusal {logic_summary::tally [case_logs logic_bench_stopped] [case_logs logic_reset_eight]}]
} -result 1

test logic-7 {missing log is refused} -body {
    string match "*logic_reset_absent.log is missing" \
        [refusal {logic_summary::tally [case_logs logic_bench_one] [case_logs logic_reset_eight logic_reset_absent]}]
} -result 1

test logic-8 {two summary lines are refused} -body {
    string match "*2 summary lines, expected one" \
        [refusal {logic_summary::read_log [lindex [case_logs logic_reset_twice] 0] reset}]
} -result 1

test logic-9 {summary with no samples is refused} -body {
    string match "*summary reports no checks" \
        [refusal {logic_summary::read_log [lindex [case_logs logic_reset_no_samples] 0] reset}]
} -result 1

test logic-10 {no logs at all are refused} -body {
    string match "*need at least one bench log and one reset log" \
        [refusal {logic_summary::tally {} [case_logs logic_reset_eight]}]
} -result 1

test logic-11 {missing simulator stops the runner without figures} -body {
    set path $::env(PATH)
    set ::env(PATH) $scratch
    set run [run_bench no_tool]
    set ::env(PATH) $path
    list [dict get $run status] [dict get $run stdout] [string match "*iverilog not found*" [dict get $run stderr]]
} -result {1 {} 1}

test logic-12 {missing netlist stops the runner without figures} -body {
    set run [run_bench no_netlist [file join $scratch absent.v]]
    list [dict get $run status] [dict get $run stdout] [string match "*cannot read*absent.v*" [dict get $run stderr]]
} -result {1 {} 1}

test logic-13 {netlist that does not compile stops the runner without figures} -body {
    set run [run_bench broken [file join $cases logic_broken_netlist.v]]
    list [dict get $run status] [dict get $run stdout] [string match "*gate_level did not compile*" [dict get $run stderr]]
} -result {1 {} 1}

test logic-14 {reset run that ends without its summary stops the runner without figures} -body {
    set run [run_bench stuck [file join $cases logic_stuck_sequencer.v]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*reset_2bit_gate_level.log: no summary line*" [dict get $run stderr]]
} -result {1 {} 1}

# Put the kit's tap, fill and decap cells into the routed netlist, as the stock flow's netlist can hold them
test logic-15 {netlist with tap, fill and decap cells} -body {
    set handle [open [file join $root build flow results sky130hd sequencer base 6_final.v]]
    set text [read $handle]
    close $handle
    set physical {}
    foreach cell {tapvpwrvgnd_1 fill_1 fill_2 fill_4 fill_8 decap_3 decap_4 decap_6 decap_8 decap_12} {
        append physical "  sky130_fd_sc_hd__$cell PHY_$cell ();\n"
    }
    set end [string last endmodule $text]
    set netlist [file join $scratch physical_cells.v]
    set handle [open $netlist w]
    puts -nonewline $handle "[string range $text 0 $end-1]$physical[string range $text $end end]"
    close $handle
    set run [run_bench physical $netlist]
    list [dict get $run status] [dict get $run stdout]
} -result [list 0 "failures = 0\nunknown_outputs = 0"]

# 3-bit sequencer

set routed3 [file join $root build flow3 results sky130hd sequencer3 base 6_final.v]

# Write a copy of the 3-bit routed netlist with its module body changed
proc edited_netlist {name body_map extra} {
    set handle [open $::routed3]
    set text [read $handle]
    close $handle
    set end [string last endmodule $text]
    set netlist [file join $::scratch $name.v]
    set handle [open $netlist w]
    puts -nonewline $handle "[string map $body_map [string range $text 0 $end-1]]$extra[string range $text $end end]"
    close $handle
    return $netlist
}

test logic-16 {routed 3-bit netlist passes} -body {
    set run [run_bench routed3 --bits 3 $routed3]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*3 bench runs, 3 reset runs, 3 word bits*" [dict get $run stderr]]
} -result [list 0 "failures = 0\nunknown_outputs = 0" 1]

# Move every connection of b180 inside the netlist to a net of its own
set cut_b180 [list (b180) (b180_kept) "output b180;" "output b180;\n wire b180_kept;"]

# Keep the sequencer working inside and leave its b180 port unknown
test logic-17 {unknown b180 counts in both figures, every gate-level reset sample once} -body {
    set netlist [edited_netlist unknown_b180 $cut_b180 "  assign b180 = 1'bx;\n"]
    set run [run_bench unknown_b180 --bits 3 $netlist]
    set figures [string map {" = " " "} [dict get $run stdout]]
    list [dict get $run status] [expr {[dict get $figures failures] > 0}] [dict get $figures unknown_outputs]
} -result {0 1 139}

# Hold b180 low, so that no word with word_2 set is ever applied
test logic-18 {b180 stuck low fails the bench} -body {
    set netlist [edited_netlist stuck_b180 $cut_b180 "  assign b180 = 1'b0;\n"]
    set run [run_bench stuck_b180 --bits 3 $netlist]
    set figures [string map {" = " " "} [dict get $run stdout]]
    list [dict get $run status] [expr {[dict get $figures failures] > 0}] [dict get $figures unknown_outputs]
} -result {0 1 0}

test logic-19 {2-bit netlist given for the 3-bit bench stops the runner without figures} -body {
    set run [run_bench width_mismatch --bits 3 [file join $root build flow results sky130hd sequencer base 6_final.v]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*bench_3bit_gate_level did not compile*" [dict get $run stderr]]
} -result {1 {} 1}

test logic-20 {a width no sequencer has stops the runner without figures} -body {
    set run [run_bench four_bits --bits 4 $routed3]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no sequencer has '4' word bits*" [dict get $run stderr]]
} -result {1 {} 1}

test logic-21 {a width option without its value stops the runner without figures} -body {
    set run [run_bench no_width --bits]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no sequencer has '' word bits*" [dict get $run stderr]]
} -result {1 {} 1}

file delete -force $scratch
cleanupTests
