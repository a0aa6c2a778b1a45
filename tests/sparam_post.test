# S-parameter post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set n_points 9
set f_start 2.40e9
set f_stop 2.48e9
set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Return a value for each frequency, with one point changed
proc band {value {index -1} {special 0.0}} {
    set values {}
    for {set i 0} {$i < $::n_points} {incr i} {
        lappend values [expr {$i == $index ? $special : $value}]
    }
    return $values
}

# Return the {re im} columns of a value of the given loss in dB and phase in degrees
proc phasor {loss phase} {
    set magnitude [expr {pow(10.0, -$loss / 20.0)}]
    set radians [expr {$phase * $::pi / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

# Write one state's file as the deck does
#
# S21 takes the given phases. S11 and S22 take fixed phases, since only their
# magnitudes are judged.
proc write_state {path phases losses s11 s22 {count {}}} {
    if {$count eq ""} {
        set count $::n_points
    }
    set spacing [expr {($::f_stop - $::f_start) / ($::n_points - 1)}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [list [expr {$::f_start + $i * $spacing}] \
            {*}[phasor [lindex $losses $i] [lindex $phases $i]] \
            {*}[phasor [lindex $s11 $i] 30.0] {*}[phasor [lindex $s22 $i] -60.0]]
    }
    waveforms::write_table $path {frequency s21_re s21_im s11_re s11_im s22_re s22_im} $rows
}

# Write a sparam run whose words are given as dictionaries of errors, losses, s11 and s22
#
# Word k leads word 00 by 45 k plus its errors. The insertion phase of word 00
# falls 45 deg a point from 170 deg, so every word wraps across 180 deg.
proc write_sparam {name {words {}} args} {
    set folder [waveforms::folder $name]
    set word_bits [expr {[dict exists $args word_bits] ? [dict get $args word_bits] : 2}]
    for {set index 0} {$index < (1 << $word_bits)} {incr index} {
        set word [format %0${word_bits}b $index]
        set step [expr {45.0 * $index}]
        set spec [dict merge [dict create errors [band 0.0] losses [band 1.0] s11 [band 20.0] s22 [band 20.0]] \
            [expr {[dict exists $words $word] ? [dict get $words $word] : {}}]]
        set phases {}
        for {set i 0} {$i < $::n_points} {incr i} {
            lappend phases [expr {170.0 - 45.0 * $i + $step + [lindex [dict get $spec errors] $i]}]
        }
        write_state $folder/sparam_$word.dat $phases [dict get $spec losses] [dict get $spec s11] [dict get $spec s22]
    }
    waveforms::write_log $folder/run.log [dict merge [list n_points $::n_points f_start $::f_start f_stop $::f_stop word_bits 2] $args]
    return $folder
}

proc run_sparam {folder} {
    set run [waveforms::run sparam_post.tcl $folder]
    if {[dict get $run status] != 0} {
        error "sparam_post failed: [dict get $run stderr]"
    }
    waveforms::figures [dict get $run stdout]
}

# Return the exit status, the output and whether stderr matches a pattern
proc run_failure {folder pattern} {
    set run [waveforms::run sparam_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match $pattern [dict get $run stderr]]
}

# Phase error

test sparam-1 {known RMS error and mean phases} -body {
    set figures [run_sparam [write_sparam sparam_known [dict create \
        01 [dict create errors [band 2.0 4 4.0]] \
        10 [dict create errors [band -3.0 4 -6.0]] \
        11 [dict create errors [band 1.0 4 2.0]]]]]
    list [lsort [dict keys $figures]] \
        [near [dict get $figures rms_phase_error_deg] [expr {sqrt(56.0 / 4)}] 5e-4] \
        [near [dict get $figures rel_01_deg] [expr {47.0 + 2.0 / 9}] 5e-4] \
        [near [dict get $figures rel_10_deg] [expr {87.0 - 3.0 / 9}] 5e-4] \
        [near [dict get $figures rel_11_deg] [expr {136.0 + 1.0 / 9}] 5e-4]
} -result {{il_00_db il_01_db il_10_db il_11_db il_max_db rel_01_deg rel_10_deg rel_11_deg rl_min_db rms_phase_error_deg} 1 1 1 1}

test sparam-2 {worst point first in the band} -body {
    set figures [run_sparam [write_sparam sparam_error_first [dict create \
        01 [dict create errors [band 0.5 0 -3.0]] \
        11 [dict create errors [band -0.5 8 1.0]]]]]
    near [dict get $figures rms_phase_error_deg] [expr {sqrt(9.25 / 4)}] 1e-6
} -result 1

test sparam-3 {worst point last in the band} -body {
    set figures [run_sparam [write_sparam sparam_error_last [dict create \
        01 [dict create errors [band 0.5 0 1.0]] \
        11 [dict create errors [band -0.5 8 -3.0]]]]]
    near [dict get $figures rms_phase_error_deg] [expr {sqrt(9.25 / 4)}] 1e-6
} -result 1

test sparam-4 {a lagging shifter is 90 deg wrong per bit, not right} -body {
    set figures [run_sparam [write_sparam sparam_lag [dict create \
        01 [dict create errors [band -90.0]] \
        10 [dict create errors [band -180.0]] \
        11 [dict create errors [band -270.0]]]]]
    list [near [dict get $figures rms_phase_error_deg] [expr {sqrt((8100.0 + 32400.0 + 8100.0) / 4)}] 5e-4] \
        [near [dict get $figures rel_01_deg] -45.0 5e-4]
} -result {1 1}

test sparam-5 {an error past 180 deg wraps} -body {
    set figures [run_sparam [write_sparam sparam_wrap [dict create 11 [dict create errors [band 190.0]]]]]
    near [dict get $figures rms_phase_error_deg] [expr {170.0 / 2}] 1e-6
} -result 1

test sparam-5a {eight words: known RMS error and the swap word's mean phase} -body {
    set figures [run_sparam [write_sparam sparam_eight [dict create \
        001 [dict create errors [band 1.0 4 2.0]] \
        100 [dict create errors [band -3.0 4 -4.0]] \
        111 [dict create errors [band 0.5 4 6.0]]] word_bits 3]]
    list [llength [lsearch -all -glob [dict keys $figures] {il_[01][01][01]_db}]] \
        [near [dict get $figures rms_phase_error_deg] [expr {sqrt(56.0 / 8)}] 5e-4] \
        [near [dict get $figures rel_100_deg] [expr {177.0 - 1.0 / 9}] 5e-4] \
        [near [dict get $figures rel_111_deg] [expr {315.5 + 5.5 / 9}] 5e-4]
} -result {8 1 1 1}

test sparam-5b {eight words: a swap that does not move reads 180 deg in four words} -body {
    set figures [run_sparam [write_sparam sparam_stuck_swap [dict create \
        100 [dict create errors [band -180.0]] 101 [dict create errors [band -180.0]] \
        110 [dict create errors [band -180.0]] 111 [dict create errors [band -180.0]]] word_bits 3]]
    near [dict get $figures rms_phase_error_deg] [expr {sqrt(4 * 32400.0 / 8)}] 5e-4
} -result 1

# Loss and match

test sparam-6 {worst loss and match in the first word, first point, S11} -body {
    set figures [run_sparam [write_sparam sparam_loss_first [dict create \
        00 [dict create losses [band 1.2 0 3.1] s11 [band 18.0 0 12.5]] \
        01 [dict create losses [band 1.4]] \
        11 [dict create losses [band 1.3 8 2.7] s22 [band 19.0 8 14.0]]]]]
    lmap name {il_00_db il_01_db il_10_db il_11_db il_max_db rl_min_db} {
        format %.6f [dict get $figures $name]
    }
} -result {3.100000 1.400000 1.000000 2.700000 3.100000 12.500000}

test sparam-7 {worst loss and match in the last word, last point, S22} -body {
    set figures [run_sparam [write_sparam sparam_loss_last [dict create \
        00 [dict create losses [band 1.2 0 2.7] s11 [band 18.0 0 14.0]] \
        01 [dict create losses [band 1.4]] \
        11 [dict create losses [band 1.3 8 3.1] s22 [band 19.0 8 12.5]]]]]
    lmap name {il_00_db il_01_db il_10_db il_11_db il_max_db rl_min_db} {
        format %.6f [dict get $figures $name]
    }
} -result {2.700000 1.400000 1.000000 3.100000 3.100000 12.500000}

# Inputs that must fail

test sparam-8 {missing word file} -body {
    set folder [write_sparam sparam_missing]
    file delete $folder/sparam_10.dat
    run_failure $folder {*sparam_10.dat is missing*}
} -result {1 {} 1}

test sparam-9 {missing column} -body {
    set folder [write_sparam sparam_column]
    waveforms::write_table $folder/sparam_01.dat {frequency s21_re s21_im s11_re s11_im s22_re} \
        [lmap i {0 1 2 3 4 5 6 7 8} {list [expr {$f_start + $i * 1e7}] 0.8 0.1 0.1 0.0 0.1}]
    run_failure $folder {*sparam_01.dat: missing column s22_im*}
} -result {1 {} 1}

test sparam-10 {non-numeric value} -body {
    set folder [write_sparam sparam_garbled]
    set channel [open $folder/sparam_11.dat a]
    puts $channel " 2.49e9 0.8 0.1 0.1 0.0 0.1 abc"
    close $channel
    run_failure $folder {*sparam_11.dat line 11: expected 7 numbers*}
} -result {1 {} 1}

test sparam-11 {one point short} -body {
    set folder [write_sparam sparam_short]
    write_state $folder/sparam_01.dat [band 0.0] [band 1.0] [band 20.0] [band 20.0] 8
    run_failure $folder {*sparam_01.dat: 8 frequencies, expected n_points = 9*}
} -result {1 {} 1}

test sparam-12 {frequency off the sweep} -body {
    set folder [write_sparam sparam_grid]
    set channel [open $folder/sparam_00.dat r]
    set text [read $channel]
    close $channel
    set channel [open $folder/sparam_00.dat w]
    puts -nonewline $channel [string map {2.44000000e+09 2.44500000e+09} $text]
    close $channel
    run_failure $folder {*sparam_00.dat: frequency 2445000000.0 Hz at point 4, expected 2440000000.0 Hz*}
} -result {1 {} 1}

test sparam-12a {word width missing from the log, or not 2 or 3} -body {
    set folder [write_sparam sparam_no_width]
    waveforms::write_log $folder/run.log [list n_points 9 f_start $f_start f_stop $f_stop]
    set missing [run_failure $folder {*run.log: missing parameter word_bits*}]
    waveforms::write_log $folder/run.log [list n_points 9 f_start $f_start f_stop $f_stop word_bits 4]
    list $missing [run_failure $folder {*word_bits = 4* must be 2 or 3*}]
} -result {{1 {} 1} {1 {} 1}}

test sparam-13 {band missing from the log} -body {
    set folder [write_sparam sparam_log]
    waveforms::write_log $folder/run.log [list n_points 9 f_start $f_start]
    run_failure $folder {*run.log: missing parameter f_stop*}
} -result {1 {} 1}

test sparam-14 {zero S21 has no loss in dB} -body {
    set folder [write_sparam sparam_zero]
    set spacing [expr {($f_stop - $f_start) / ($n_points - 1)}]
    waveforms::write_table $folder/sparam_10.dat {frequency s21_re s21_im s11_re s11_im s22_re s22_im} \
        [lmap i {0 1 2 3 4 5 6 7 8} {list [expr {$f_start + $i * $spacing}] [expr {$i == 2 ? 0.0 : 0.8}] 0.0 0.1 0.0 0.1 0.0}]
    run_failure $folder {*word 10 S21 at 2.4200 GHz is zero, so it has no value in dB*}
} -result {1 {} 1}

waveforms::cleanup
cleanupTests
