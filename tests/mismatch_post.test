# Mismatch post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set pi [expr {acos(-1)}]
set columns {frequency word out_p_re out_p_im out_n_re out_n_im}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Return the row of one word whose p output is off the turned-over n output by
# amplitude dB and phase deg
#
# The n output sits at 179 deg plus 60 deg a word, so the p output wraps
# across 180 deg in some words.
proc word_row {word amplitude phase} {
    set n_angle [expr {(179.0 + 60.0 * $word) * $::pi / 180.0}]
    set p_angle [expr {$n_angle + $::pi + $phase * $::pi / 180.0}]
    set n_magnitude [expr {0.2 - 0.01 * $word}]
    set p_magnitude [expr {$n_magnitude * pow(10.0, $amplitude / 20.0)}]
    list 2.44e9 $word \
        [expr {$p_magnitude * cos($p_angle)}] [expr {$p_magnitude * sin($p_angle)}] \
        [expr {$n_magnitude * cos($n_angle)}] [expr {$n_magnitude * sin($n_angle)}]
}

# Write a mismatch run from each word's amplitude and phase imbalance
proc write_mismatch {name amplitudes phases {words {0 1 2 3}} {word_bits 2}} {
    set folder [waveforms::folder $name]
    set rows [lmap word $words amplitude $amplitudes phase $phases {word_row $word $amplitude $phase}]
    waveforms::write_table $folder/mismatch.dat $::columns $rows
    waveforms::write_log $folder/run.log [list word_bits $word_bits]
    return $folder
}

proc run_mismatch {folder} {
    set run [waveforms::run mismatch_post.tcl $folder]
    if {[dict get $run status] != 0} {
        error "mismatch_post failed: [dict get $run stderr]"
    }
    set figures [waveforms::figures [dict get $run stdout]]
    lmap name {amplitude_imbalance_db phase_imbalance_deg} {format %.5f [dict get $figures $name]}
}

proc run_failure {folder pattern} {
    set run [waveforms::run mismatch_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match $pattern [dict get $run stderr]]
}

# Worst word

test mismatch-1 {known imbalance, worst word inside, negative values} -body {
    run_mismatch [write_mismatch mismatch_known {0.02 -0.05 0.01 0.03} {0.3 -0.1 -0.7 0.2}]
} -result {0.05000 0.70000}

test mismatch-2 {worst word first} -body {
    run_mismatch [write_mismatch mismatch_first {0.08 -0.05 0.01 0.03} {-1.2 -0.1 0.7 0.2}]
} -result {0.08000 1.20000}

test mismatch-3 {worst word last} -body {
    run_mismatch [write_mismatch mismatch_last {0.02 -0.05 0.01 -0.09} {0.3 -0.1 0.7 1.5}]
} -result {0.09000 1.50000}

test mismatch-4 {rows in any order} -body {
    run_mismatch [write_mismatch mismatch_order {0.02 -0.05 0.01 0.03} {0.3 -0.1 -0.7 0.2} {3 1 0 2}]
} -result {0.05000 0.70000}

test mismatch-5 {small imbalance keeps its digits} -body {
    run_mismatch [write_mismatch mismatch_small {0.00034 -0.00012 0.0001 0.0002} {0.0068 0.001 -0.002 0.003}]
} -result {0.00034 0.00680}

# Inputs that must fail

test mismatch-6 {missing file} -body {
    set folder [waveforms::folder mismatch_missing]
    waveforms::write_log $folder/run.log {word_bits 2}
    run_failure $folder {*mismatch.dat is missing*}
} -result {1 {} 1}

test mismatch-7 {missing column} -body {
    set folder [waveforms::folder mismatch_column]
    waveforms::write_log $folder/run.log {word_bits 2}
    waveforms::write_table $folder/mismatch.dat {frequency word out_p_re out_p_im out_n_re} \
        [lmap word {0 1 2 3} {lrange [word_row $word 0.0 0.0] 0 end-1}]
    run_failure $folder {*mismatch.dat: missing column out_n_im*}
} -result {1 {} 1}

test mismatch-8 {three words} -body {
    run_failure [write_mismatch mismatch_three {0.02 -0.05 0.01} {0.3 -0.1 0.7} {0 1 2}] \
        {*mismatch.dat: 3 rows, expected one for each of the 4 words*}
} -result {1 {} 1}

test mismatch-9 {word written twice} -body {
    run_failure [write_mismatch mismatch_twice {0.02 -0.05 0.01 0.03} {0.3 -0.1 0.7 0.2} {0 1 1 3}] \
        {*mismatch.dat: words 0.0, 1.0, 1.0, 3.0, expected 0, 1, 2 and 3 once each*}
} -result {1 {} 1}

test mismatch-9a {eight words, worst in the swap words, and four rows where eight are expected} -body {
    list [run_mismatch [write_mismatch mismatch_eight {0.01 -0.02 0.03 0.01 0.02 -0.06 0.01 0.02} \
            {0.1 0.2 -0.3 0.1 0.9 0.2 -0.1 0.3} {0 1 2 3 4 5 6 7} 3]] \
        [run_failure [write_mismatch mismatch_eight_short {0.02 -0.05 0.01 0.03} {0.3 -0.1 0.7 0.2} {0 1 2 3} 3] \
            {*mismatch.dat: 4 rows, expected one for each of the 8 words*}]
} -result {{0.06000 0.90000} {1 {} 1}}

test mismatch-9b {word width missing from the log} -body {
    set folder [write_mismatch mismatch_no_width {0.02 -0.05 0.01 0.03} {0.3 -0.1 0.7 0.2}]
    file delete $folder/run.log
    run_failure $folder {*run.log*}
} -result {1 {} 1}

test mismatch-10 {non-numeric value} -body {
    set folder [write_mismatch mismatch_garbled {0.02 -0.05 0.01 0.03} {0.3 -0.1 0.7 0.2}]
    set channel [open $folder/mismatch.dat r]
    set text [read $channel]
    close $channel
    set channel [open $folder/mismatch.dat w]
    puts -nonewline $channel [regsub {(\n[^\n]*\n[^\n]*)e-0} $text {\1x-0}]
    close $channel
    run_failure $folder {*mismatch.dat line 3: expected 6 numbers*}
} -result {1 {} 1}

test mismatch-11 {zero output} -body {
    set folder [waveforms::folder mismatch_zero]
    waveforms::write_log $folder/run.log {word_bits 2}
    waveforms::write_table $folder/mismatch.dat $columns \
        [lmap word {0 1 2 3} {expr {$word == 2 ? [list 2.44e9 2 0.1 0.1 0.0 0.0] : [word_row $word 0.0 0.0]}}]
    run_failure $folder {*word 10: an output is zero, so the halves can't be compared*}
} -result {1 {} 1}

waveforms::cleanup
cleanupTests
