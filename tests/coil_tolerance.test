# Coil tolerance figures

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tolerance coils.tcl]
set scratch [makeDirectory coil_tolerance]

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test wheeler_known {two turns of 10 um on a 200 um square give 1.563 nH} -body {
    near [coils::wheeler 2 200.0 10.0 2.0] 1.5626e-9 0.001e-9
} -result 1

test wheeler_turns_squared {twice the turns on the same square give more than twice the inductance} -body {
    expr {[coils::wheeler 4 400.0 10.0 2.0] / [coils::wheeler 2 400.0 10.0 2.0] > 2.0}
} -result 1

test wheeler_full {a spiral with no inner hole fails} -body {
    coils::wheeler 5 100.0 10.0 2.0
} -returnCodes error -match glob -result {*fills an outer diameter*}

test footprint_reaches {the chosen spiral holds the inductance asked for} -body {
    lassign [coils::footprint 2e-9 10.0 2.0] turns outer
    near [coils::wheeler $turns $outer 10.0 2.0] 2e-9 1e-13
} -result 1

test footprint_grows {a coil four times larger needs a larger footprint} -body {
    set small [lindex [coils::footprint 1e-9 10.0 2.0] 1]
    set large [lindex [coils::footprint 4e-9 10.0 2.0] 1]
    expr {$large > 1.3 * $small && $large < 4.0 * $small}
} -result 1

test footprint_negative {a negative inductance fails} -body {
    coils::footprint -1e-9 10.0 2.0
} -returnCodes error -match glob -result {*not positive*}

test read_values_known {coil values come from the .param lines in henries} -body {
    set path [write_file coils.spice "* coils\n.param ls45=0.581n lmid=2.706n\n.param lp45=7.673e-9 other=3\n"]
    set values [coils::read_values $path {ls45 lmid lp45}]
    list [near [dict get $values ls45] 0.581e-9 1e-15] [near [dict get $values lmid] 2.706e-9 1e-15] \
        [near [dict get $values lp45] 7.673e-9 1e-15]
} -result {1 1 1}

test read_values_missing {a coil the file does not set fails} -body {
    set path [write_file short.spice "* coils\n.param ls45=0.581n\n"]
    coils::read_values $path {ls45 ls90}
} -returnCodes error -match glob -result {*sets no coil ls90*}

test read_values_garbled {a coil value that is not a number fails} -body {
    set path [write_file garbled.spice "* coils\n.param ls45=0.5x1n\n"]
    coils::read_values $path {ls45}
} -returnCodes error -match glob -result {*not a number of henries*}

test read_csv_known {a row is read at its corner and setting} -body {
    set path [write_file values.csv "row,where,value,unit,netlist\nrms_phase_error,tt coil_q=10.0,0.7203,deg,configured\nrms_phase_error,ss_cold coil_q=10.0,1.25,deg,configured\n"]
    set table [coils::read_values_csv $path]
    list [coils::figure $table rms_phase_error tt] [coils::figure $table rms_phase_error ss_cold]
} -result {0.7203 1.25}

test read_csv_two_values {two values of a row at one corner fail} -body {
    set path [write_file values_two.csv "row,where,value,unit,netlist\nreturn_loss,tt coil_q=10.0,21.7,dB,configured\nreturn_loss,tt coil_q=20.0,22.1,dB,configured\n"]
    coils::figure [coils::read_values_csv $path] return_loss tt
} -returnCodes error -match glob -result {*2 values of return_loss at tt*}

test read_csv_missing_row {a row not in the file fails} -body {
    set path [write_file values_short.csv "row,where,value,unit,netlist\nrms_phase_error,tt,0.3,deg,configured\n"]
    coils::figure [coils::read_values_csv $path] return_loss tt
} -returnCodes error -match glob -result {*no row return_loss*}

test read_csv_garbled {a line that is not five fields fails} -body {
    set path [write_file values_garbled.csv "row,where,value,unit,netlist\nrms_phase_error,tt\n"]
    coils::read_values_csv $path
} -returnCodes error -match glob -result {*cannot read line*}

test read_csv_no_file {a missing file fails} -body {
    coils::read_values_csv [file join $scratch nothing.csv]
} -returnCodes error -match glob -result {*is missing*}

test read_statuses_known {each row's status is read} -body {
    set path [write_file table.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| Insertion loss | at most 5 | 1.8 | dB | tt | 1.8 | 1.8 | met |\n| Return loss | at least 10 | 9.1 | dB | ss_cold | 9.1 | 21 | missed |\n"]
    coils::read_statuses $path
} -result {{Insertion loss} met {Return loss} missed}

test read_statuses_empty {a table with no row fails} -body {
    set path [write_file table_empty.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"]
    coils::read_statuses $path
} -returnCodes error -match glob -result {*holds no row*}

test read_statuses_garbled {a row with too few cells fails} -body {
    set path [write_file table_garbled.md "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| Insertion loss | at most 5 | met |\n"]
    coils::read_statuses $path
} -returnCodes error -match glob -result {*cannot read line*}

test footprint_turn_cap {a coil that needs more turns than allowed takes a wider spiral} -body {
    set free [coils::footprint 15e-9 6.0 2.0 10]
    set capped [coils::footprint 15e-9 6.0 2.0 3]
    list [expr {[lindex $capped 0] <= 3}] [expr {[lindex $capped 1] > [lindex $free 1]}]
} -result {1 1}

cleanupTests
