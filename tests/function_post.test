# Phase states post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set f_rf 2.44e9
set period [expr {1.0 / $f_rf}]
set vdd 1.8
set t_en 50e-9
set words {200e-9 350e-9 500e-9}
set t_end 650e-9
set delay 20e-9
set tau 10e-9

# Phase of each state, errors of 0, 2, -3 and 1 deg from -40 + 45 k
set targets {-40.0 7.0 47.0 96.0}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Write a function run with ready rising the given delays after each state starts
#
# The phase moves to the next target a lag after each word change, 20 ns
# unless lags gives one for each change. Each ready pulse falls a given time
# after the next word change, 1 ns unless fall_after says otherwise. Extra
# ready pulses are given as {rise fall} pairs.
proc write_function {name ready_delays args} {
    set options [dict merge [dict create pulses {} columns {time vin vout ready} \
        lags [lrepeat 3 $::delay] fall_after 1e-9 \
        parameters [list f_rf $::f_rf vdd $::vdd t_en $::t_en t_word1 [lindex $::words 0] \
            t_word2 [lindex $::words 1] t_word3 [lindex $::words 2] t_end $::t_end word_bits 2]] $args]
    dict with options {}
    set folder [waveforms::folder $name]

    set starts [list $::t_en {*}$::words]
    foreach start $starts end [list {*}$::words [expr {$::t_end + 1e-9}]] ready_delay $ready_delays {
        lappend pulses [list [expr {$start + $ready_delay}] [expr {$end + $fall_after}]]
    }
    set breakpoints {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend breakpoints $rise [expr {$rise + 200e-12}] $fall [expr {$fall + 200e-12}]
    }

    set time [waveforms::times $::t_end [expr {$::period / 24}] [lmap t $breakpoints {if {$t >= $::t_end} continue; set t}]]
    set rows [lmap t $time {
        set phase [lindex $::targets 0]
        foreach word $::words lag $lags from [lrange $::targets 0 end-1] to [lrange $::targets 1 end] {
            if {$t >= $word + $lag} {
                set phase [waveforms::approach $t [expr {$word + $lag}] $from $to $::tau]
            }
        }
        set ready 0.0
        foreach pulse $pulses {
            set ready [expr {max($ready, [waveforms::pulse $t {*}$pulse $::vdd])}]
        }
        set row [dict create time $t vin [waveforms::sine $t $::f_rf 0.0 0.5] vout [waveforms::sine $t $::f_rf $phase 0.2] ready $ready]
        lmap column $columns {dict get $row $column}
    }]
    waveforms::write_table $folder/function.dat $columns $rows
    waveforms::write_log $folder/run.log $parameters
    return $folder
}

# Return the time in s from a state's word change to its settling within 2 deg
#
# The last stray cycle lies just before the phase comes within 2 deg of the
# state's mean, at word + lag + tau ln(step / (2 + bias)). The bias is the
# mean of the approach's tail left in the averaging window after ready.
proc expected_settled {state ready_delay {lag 20e-9}} {
    set word [lindex $::words $state-1]
    set step [expr {abs([lindex $::targets $state] - [lindex $::targets $state-1])}]
    set stop [expr {$state < 3 ? [lindex $::words $state] - 5e-9 : $::t_end}]
    set bias [expr {$step * $::tau * exp(-($ready_delay - $lag) / $::tau) / ($stop - $word - $ready_delay)}]
    expr {$lag + $::tau * log($step / (2.0 + $bias))}
}

# Return the expected settling margin in ns of a state
proc expected_margin {state ready_delay {lag 20e-9}} {
    if {$state == 0} {
        return [expr {$ready_delay * 1e9}]
    }
    expr {($ready_delay - [expected_settled $state $ready_delay $lag]) * 1e9}
}

# Return the expected settling in ns from the ready fall, which crosses half
# the supply 100 ps into its edge
proc expected_settling {state ready_delay {lag 20e-9} {fall_after 1e-9}} {
    expr {([expected_settled $state $ready_delay $lag] - $fall_after - 100e-12) * 1e9}
}

# Allow for the tail of each approach inside the averaging window (0.04 deg)
# and for crossing errors, which move the 2 deg line by 0.25 ns per 0.05 deg.
set margin_tolerance 0.8

test function-1 {known phases and margins, worst margin first} -body {
    set delays {8e-9 70e-9 75e-9 80e-9}
    set run [waveforms::run function_post.tcl [write_function function_first $delays]]
    set figures [waveforms::figures [dict get $run stdout]]
    set checks [list [dict get $run status] [lsort [dict keys $figures]] \
        [near [dict get $figures rms_phase_error_deg] [expr {sqrt(3.5)}] 0.05] \
        [near [dict get $figures rel_phase_1_deg] 47.0 0.1] \
        [near [dict get $figures rel_phase_2_deg] 87.0 0.1] \
        [near [dict get $figures rel_phase_3_deg] 136.0 0.1]]
    foreach state {0 1 2 3} ready_delay $delays {
        lappend checks [near [dict get $figures settle_margin_${state}_ns] [expected_margin $state $ready_delay] $margin_tolerance]
    }
    lappend checks [expr {[dict get $figures settle_margin_min_ns] == [dict get $figures settle_margin_0_ns]}]
    foreach state {1 2 3} ready_delay [lrange $delays 1 end] {
        lappend checks [near [dict get $figures settling_${state}_ns] [expected_settling $state $ready_delay] $margin_tolerance]
    }
    lappend checks [expr {[dict get $figures settling_max_ns] == [dict get $figures settling_3_ns]}]
} -result {0 {rel_phase_1_deg rel_phase_2_deg rel_phase_3_deg rms_phase_error_deg settle_margin_0_ns settle_margin_1_ns settle_margin_2_ns settle_margin_3_ns settle_margin_min_ns settling_1_ns settling_2_ns settling_3_ns settling_max_ns} 1 1 1 1 1 1 1 1 1 1 1 1 1}

test function-2 {negative margin printed, worst margin last} -body {
    set delays {40e-9 70e-9 75e-9 45e-9}
    set run [waveforms::run function_post.tcl [write_function function_last $delays]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] \
        [near [dict get $figures settle_margin_3_ns] [expected_margin 3 45e-9] $margin_tolerance] \
        [expr {[dict get $figures settle_margin_3_ns] < 0.0}] \
        [expr {[dict get $figures settle_margin_min_ns] == [dict get $figures settle_margin_3_ns]}] \
        [near [dict get $figures settle_margin_0_ns] 40.0 $margin_tolerance]
} -result {0 1 1 1 1}

test function-3 {slowest settling in the first change, ready falling 3 ns after each word change} -body {
    set delays {40e-9 70e-9 75e-9 80e-9}
    set lags {30e-9 20e-9 4e-9}
    set run [waveforms::run function_post.tcl [write_function function_slow_first $delays lags $lags fall_after 3e-9]]
    set figures [waveforms::figures [dict get $run stdout]]
    set checks [list [dict get $run status]]
    foreach state {1 2 3} ready_delay [lrange $delays 1 end] lag $lags {
        lappend checks [near [dict get $figures settling_${state}_ns] [expected_settling $state $ready_delay $lag 3e-9] $margin_tolerance] \
            [near [dict get $figures settle_margin_${state}_ns] [expected_margin $state $ready_delay $lag] $margin_tolerance]
    }
    lappend checks [expr {[dict get $figures settling_max_ns] == [dict get $figures settling_1_ns]}] \
        [expr {[dict get $figures settling_1_ns] > [dict get $figures settling_3_ns] + 20.0}]
} -result {0 1 1 1 1 1 1 1 1}

test function-4 {ready falling before the word change leaves no fall to time from} -body {
    set run [waveforms::run function_post.tcl [write_function function_early_fall {40e-9 70e-9 75e-9 80e-9} fall_after -3e-9]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*state 01: 0 ready falls from 200.000 ns to the ready rise at 270.* ns, expected exactly one*" [dict get $run stderr]]
} -result {1 {} 1}

test function-5 {two ready rises in one state} -body {
    set run [waveforms::run function_post.tcl [write_function function_twice {40e-9 70e-9 75e-9 80e-9} pulses {{260e-9 262e-9}}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*state 01: 2 ready rises from 200.000 ns to 350.000 ns, expected exactly one*" [dict get $run stderr]]
} -result {1 {} 1}

test function-6 {ready never rises in the last state} -body {
    set run [waveforms::run function_post.tcl [write_function function_never {40e-9 70e-9 75e-9 200e-9}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*state 11: 0 ready rises from 500.000 ns to 650.000 ns*" [dict get $run stderr]]
} -result {1 {} 1}

test function-7 {ready too late leaves fewer than 10 cycles} -body {
    set run [waveforms::run function_post.tcl [write_function function_late {40e-9 142e-9 75e-9 80e-9}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*state 01: ready high: * output cycles from 342.* ns to 345.000 ns, fewer than 10*" [dict get $run stderr]]
} -result {1 {} 1}

test function-8 {missing ready column} -body {
    set run [waveforms::run function_post.tcl [write_function function_no_ready {40e-9 70e-9 75e-9 80e-9} columns {time vin vout}]]
    list [dict get $run status] [dict get $run stdout] [string match "*function.dat: missing column ready*" [dict get $run stderr]]
} -result {1 {} 1}

test function-9 {missing word time} -body {
    set folder [write_function function_no_word {40e-9 70e-9 75e-9 80e-9} \
        parameters [list f_rf $f_rf vdd $vdd t_en $t_en t_word1 200e-9 t_word3 500e-9 t_end $t_end word_bits 2]]
    set run [waveforms::run function_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*missing parameter t_word2*" [dict get $run stderr]]
} -result {1 {} 1}

test function-10 {garbled row} -body {
    set folder [write_function function_garbled {40e-9 70e-9 75e-9 80e-9}]
    set channel [open $folder/function.dat a]
    puts $channel " 6.51e-07 0.1 -0.2 ***"
    close $channel
    set run [waveforms::run function_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*function.dat line *: expected 4 numbers, found '6.51e-07 0.1 -0.2 \\*\\*\\*'*" [dict get $run stderr]]
} -result {1 {} 1}

# Eight words
#
# The run wakes with word 3 and then visits the other seven, each state 150 ns long. The phase of word k
# is -40 + 45 k deg plus its error, the first move comes 60 ns after en and each later one 20 ns after
# its word change, and ready rises 120 ns into the first state and 80 ns into each later one.
set order8 {3 4 0 1 2 6 7 5}
set errors8 {0.0 2.0 0.0 0.0 -3.0 0.0 0.0 1.5}

proc write_function8 {name args} {
    set options [dict merge [dict create order $::order8 first_lag 60e-9 drop {}] $args]
    dict with options {}
    set folder [waveforms::folder $name]
    set t_end [expr {200e-9 + 7 * 150e-9}]
    set starts [list $::t_en]
    for {set k 1} {$k < 8} {incr k} {
        lappend starts [expr {200e-9 + ($k - 1) * 150e-9}]
    }
    set ends [list {*}[lrange $starts 1 end] [expr {$t_end + 1e-9}]]
    set pulses [lmap start $starts end $ends delay [list 120e-9 {*}[lrepeat 7 80e-9]] {
        list [expr {$start + $delay}] [expr {$end + 1e-9}]
    }]
    set targets [lmap word $order {expr {-40.0 + 45.0 * $word + [lindex $::errors8 $word]}}]
    set breakpoints [concat {*}[lmap pulse $pulses {lassign $pulse rise fall; list $rise [expr {$rise + 200e-12}] $fall [expr {$fall + 200e-12}]}]]
    set time [waveforms::times $t_end [expr {$::period / 24}] [lmap t $breakpoints {if {$t >= $t_end} continue; set t}]]
    set rows [lmap t $time {
        set phase [waveforms::approach $t [expr {$::t_en + $first_lag}] -40.0 [lindex $targets 0] $::tau]
        foreach start [lrange $starts 1 end] from [lrange $targets 0 end-1] to [lrange $targets 1 end] {
            if {$t >= $start + $::delay} {
                set phase [waveforms::approach $t [expr {$start + $::delay}] $from $to $::tau]
            }
        }
        set ready 0.0
        foreach pulse $pulses {
            set ready [expr {max($ready, [waveforms::pulse $t {*}$pulse $::vdd])}]
        }
        list $t [waveforms::sine $t $::f_rf 0.0 0.5] [waveforms::sine $t $::f_rf $phase 0.2] $ready
    }]
    waveforms::write_table $folder/function.dat {time vin vout ready} $rows
    set parameters [list f_rf $::f_rf vdd $::vdd t_en $::t_en t_end $t_end word_bits 3 t_clk 10e-9 hold_cycles 5]
    for {set k 1} {$k < 8} {incr k} {
        lappend parameters t_word$k [lindex $starts $k]
    }
    set state 0
    foreach word $order {
        lappend parameters word_$state $word
        incr state
    }
    foreach name $drop {
        set at [lsearch -exact $parameters $name]
        set parameters [lreplace $parameters $at $at+1]
    }
    waveforms::write_log $folder/run.log $parameters
    return $folder
}

test function-11 {eight words: known RMS error by word, wake-up from the first state} -body {
    set run [waveforms::run function_post.tcl [write_function8 function_eight]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] \
        [near [dict get $figures rms_phase_error_deg] [expr {sqrt((4.0 + 9.0 + 2.25) / 8)}] 0.1] \
        [near [dict get $figures rel_phase_1_deg] 47.0 0.3] [near [dict get $figures rel_phase_4_deg] 177.0 0.3] \
        [near [dict get $figures rel_phase_7_deg] [expr {315.0 + 1.5 - 360.0}] 0.3] \
        [near [dict get $figures wake_us] [expr {(60e-9 + $tau * log(135.0 / 2.0)) * 1e6}] 0.002] \
        [near [dict get $figures phase_step_deg] 135.0 0.3] \
        [llength [lsearch -all -glob [dict keys $figures] settling_*_ns]]
} -result {0 1 1 1 1 1 1 8}

test function-12 {eight words: a later first move reads a longer wake-up} -body {
    set early [waveforms::figures [dict get [waveforms::run function_post.tcl [write_function8 function_early first_lag 55e-9]] stdout]]
    set late [waveforms::figures [dict get [waveforms::run function_post.tcl [write_function8 function_late8 first_lag 70e-9]] stdout]]
    list [near [dict get $early wake_us] [expr {(55e-9 + $tau * log(135.0 / 2.0)) * 1e6}] 0.002] \
        [near [dict get $late wake_us] [expr {(70e-9 + $tau * log(135.0 / 2.0)) * 1e6}] 0.002]
} -result {1 1}

test function-13 {eight words: the reference hold lost before five cycles fails} -body {
    set run [waveforms::run function_post.tcl [write_function8 function_no_hold first_lag 20e-9]]
    list [dict get $run status] [dict get $run stdout] [string match "*leaves the reference*before*t_en + 5 clock cycles*" [dict get $run stderr]]
} -result {1 {} 1}

test function-14 {eight words: a word twice, a first word other than 3, a missing word} -body {
    set twice [waveforms::run function_post.tcl [write_function8 function_twice8 order {3 4 0 1 2 6 7 7}]]
    set first [waveforms::run function_post.tcl [write_function8 function_first8 order {4 3 0 1 2 6 7 5}]]
    set missing [waveforms::run function_post.tcl [write_function8 function_missing8 drop word_5]]
    list [dict get $twice status] [string match "*must hold each of 0 to 7 once*" [dict get $twice stderr]] \
        [dict get $first status] [string match "*the first word is 4, but wake-up is read from word 3*" [dict get $first stderr]] \
        [dict get $missing status] [string match "*missing parameter word_5*" [dict get $missing stderr]]
} -result {1 1 1 1 1 1}

waveforms::cleanup
cleanupTests
