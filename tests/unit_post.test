# Unit post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set n_points 9
set f_start 2.40e9
set f_stop 2.48e9
set pi [expr {acos(-1)}]
set columns {frequency s21_re s21_im s11_re s11_im s22_re s22_im}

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

proc phasor {loss phase} {
    set magnitude [expr {pow(10.0, -$loss / 20.0)}]
    set radians [expr {$phase * $::pi / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

proc write_state {path phases losses s11 s22 {count {}}} {
    if {$count eq ""} {
        set count $::n_points
    }
    set spacing [expr {($::f_stop - $::f_start) / ($::n_points - 1)}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [list [expr {$::f_start + $i * $spacing}] \
            {*}[phasor [lindex $losses $i] [lindex $phases $i]] \
            {*}[phasor [lindex $s11 $i] -20.0] {*}[phasor [lindex $s22 $i] 75.0]]
    }
    waveforms::write_table $path $::columns $rows
}

# Write a unit run whose HP state leads LP by lead plus the given errors
#
# The LP insertion phase falls 45 deg a point from 170 deg, so both states
# wrap across 180 deg. The states are dictionaries of losses, s11 and s22.
proc write_unit {name step lead errors {lp {}} {hp {}}} {
    set folder [waveforms::folder $name]
    set defaults [dict create losses [band 0.5] s11 [band 20.0] s22 [band 20.0]]
    set lp [dict merge $defaults $lp]
    set hp [dict merge $defaults $hp]
    set phases_lp {}
    set phases_hp {}
    for {set i 0} {$i < $::n_points} {incr i} {
        lappend phases_lp [expr {170.0 - 45.0 * $i}]
        lappend phases_hp [expr {170.0 - 45.0 * $i + $lead + [lindex $errors $i]}]
    }
    write_state $folder/unit_0.dat $phases_lp [dict get $lp losses] [dict get $lp s11] [dict get $lp s22]
    write_state $folder/unit_1.dat $phases_hp [dict get $hp losses] [dict get $hp s11] [dict get $hp s22]
    waveforms::write_log $folder/run.log [list n_points $::n_points f_start $::f_start f_stop $::f_stop step_deg $step]
    return $folder
}

proc run_unit {folder} {
    set run [waveforms::run unit_post.tcl $folder]
    if {[dict get $run status] != 0} {
        error "unit_post failed: [dict get $run stderr]"
    }
    set figures [waveforms::figures [dict get $run stdout]]
    lmap name {step_error_deg il_lp_db il_hp_db rl_min_db} {format %.4f [dict get $figures $name]}
}

proc run_failure {folder pattern} {
    set run [waveforms::run unit_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match $pattern [dict get $run stderr]]
}

# Phase step

test unit-1 {known step error, worst inside the band and negative} -body {
    run_unit [write_unit unit_known 45 45 [band 1.0 3 -2.5]]
} -result {2.5000 0.5000 0.5000 20.0000}

test unit-2 {90 deg step, worst point first} -body {
    run_unit [write_unit unit_first 90 90 [band 0.5 0 3.0]]
} -result {3.0000 0.5000 0.5000 20.0000}

test unit-3 {90 deg step, worst point last} -body {
    run_unit [write_unit unit_last 90 90 [band 0.5 8 -3.5]]
} -result {3.5000 0.5000 0.5000 20.0000}

test unit-4 {HP lagging LP gives twice the step} -body {
    list [lindex [run_unit [write_unit unit_lag45 45 -45 [band 0.0]]] 0] \
        [lindex [run_unit [write_unit unit_lag90 90 -90 [band 0.0]]] 0]
} -result {90.0000 180.0000}

test unit-5 {step taken from the log, not assumed} -body {
    lindex [run_unit [write_unit unit_step 90 45 [band 0.0]]] 0
} -result 45.0000

test unit-6 {an error past 180 deg wraps} -body {
    lindex [run_unit [write_unit unit_wrap 45 45 [band 200.0]]] 0
} -result 160.0000

test unit-6a {swap step of 180 deg, known error either side} -body {
    list [lindex [run_unit [write_unit unit_swap_high 180 180 [band 0.2 4 0.7]]] 0] \
        [lindex [run_unit [write_unit unit_swap_low 180 180 [band 0.2 4 -0.7]]] 0]
} -result {0.7000 0.7000}

test unit-6b {swap step read as the same state gives 180 deg} -body {
    lindex [run_unit [write_unit unit_swap_none 180 0 [band 0.0]]] 0
} -result 180.0000

# Loss and match

test unit-7 {worst LP loss first, HP last, worst match LP S11} -body {
    run_unit [write_unit unit_loss_first 45 45 [band 0.0] \
        [dict create losses [band 0.5 0 0.9] s11 [band 18.0 0 14.0]] \
        [dict create losses [band 0.6 8 1.1] s22 [band 19.0 8 16.0]]]
} -result {0.0000 0.9000 1.1000 14.0000}

test unit-8 {worst LP loss last, HP first, worst match HP S22} -body {
    run_unit [write_unit unit_loss_last 45 45 [band 0.0] \
        [dict create losses [band 0.5 8 1.1] s11 [band 18.0 0 16.0]] \
        [dict create losses [band 0.6 0 0.9] s22 [band 19.0 8 14.0]]]
} -result {0.0000 1.1000 0.9000 14.0000}

# Inputs that must fail

test unit-9 {missing HP file} -body {
    set folder [write_unit unit_missing 45 45 [band 0.0]]
    file delete $folder/unit_1.dat
    run_failure $folder {*unit_1.dat is missing*}
} -result {1 {} 1}

test unit-10 {step missing from the log} -body {
    set folder [write_unit unit_no_step 45 45 [band 0.0]]
    waveforms::write_log $folder/run.log [list n_points $n_points f_start $f_start f_stop $f_stop]
    run_failure $folder {*run.log: missing parameter step_deg*}
} -result {1 {} 1}

test unit-11 {step outside 0 to 180 deg} -body {
    list [run_failure [write_unit unit_bad_step 0 45 [band 0.0]] {*step_deg = 0.0 must lie above 0 and at most 180 deg*}] \
        [run_failure [write_unit unit_past_step 181 45 [band 0.0]] {*step_deg = 181.0 must lie above 0 and at most 180 deg*}]
} -result {{1 {} 1} {1 {} 1}}

test unit-12 {one point short} -body {
    set folder [write_unit unit_short 45 45 [band 0.0]]
    write_state $folder/unit_0.dat [band 0.0] [band 0.5] [band 20.0] [band 20.0] 8
    run_failure $folder {*unit_0.dat: 8 frequencies, expected n_points = 9*}
} -result {1 {} 1}

test unit-13 {non-numeric value} -body {
    set folder [write_unit unit_garbled 45 45 [band 0.0]]
    set channel [open $folder/unit_1.dat r]
    set text [read $channel]
    close $channel
    set channel [open $folder/unit_1.dat w]
    puts -nonewline $channel [string map {e+09 GHz} $text]
    close $channel
    run_failure $folder {*unit_1.dat line 2: expected 7 numbers*}
} -result {1 {} 1}

test unit-14 {missing column} -body {
    set folder [write_unit unit_column 45 45 [band 0.0]]
    waveforms::write_table $folder/unit_0.dat {frequency s21_re s21_im s11_re s11_im s22_im} \
        [lmap i {0 1 2 3 4 5 6 7 8} {list [expr {$f_start + $i * 1e7}] 0.9 0.1 0.1 0.0 0.1}]
    run_failure $folder {*unit_0.dat: missing column s22_re*}
} -result {1 {} 1}

waveforms::cleanup
cleanupTests
