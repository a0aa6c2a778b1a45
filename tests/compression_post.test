# Compression post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set f_rf 2.44e9
set period [expr {1.0 / $f_rf}]
set r_load 100.0
set p_ref 0.0
set p_max_rf 5.0
set p_start 10.0
set p_step 2.0
set n_steps 7
set t_first 5e-9
set t_ref 8e-9
set t_max_rf 10e-9
set t_step 10e-9
set t_window 6e-9
set t_peak 2e-9

# Gain drop in dB at each step from 10 dBm, falling 1 dB at 15.333 dBm
set drops {0.02 0.1 0.4 1.3 2.2 3.0 3.8}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Return the drop at a step of a curve moved by shift steps, so P1dB moves by 2 shift dB
proc drop {step shift} {
    set index [expr {$step - $shift}]
    if {$index < 0} {
        return 0.0
    }
    if {$index >= [llength $::drops]} {
        return [expr {[lindex $::drops end] + $index - [llength $::drops] + 1}]
    }
    lindex $::drops $index
}

# Return the end of a step: 0 for the reference, 1 for the stated maximum, then the sweep
proc step_stop {step} {
    if {$step == 0} {
        return [expr {$::t_first + $::t_ref}]
    }
    expr {$::t_first + $::t_ref + $::t_max_rf + ($step - 1) * $::t_step}
}

proc step_power {step} {
    if {$step == 0} {
        return $::p_ref
    }
    if {$step == 1} {
        return $::p_max_rf
    }
    expr {$::p_start + ($step - 2) * $::p_step}
}

# Return the step at a time, or -1 outside the plan, and its window start
proc step_at {t} {
    if {$t < $::t_first} {
        return {-1 0}
    }
    for {set step 0} {$step <= $::n_steps + 1} {incr step} {
        set stop [step_stop $step]
        if {$t < $stop} {
            return [list $step [expr {$stop - $::t_window}]]
        }
    }
    return {-1 0}
}

# Write one state's run: a settling burst that ends 1 ns before each window, then the output tone
# with an offset and a third harmonic
#
# drifts maps a step's input power to a gain change in dB that ramps linearly across its window.
proc write_state {folder state gain shift {step_size 36} {drifts {}}} {
    set stop [step_stop [expr {$::n_steps + 1}]]
    set time [waveforms::times $stop [expr {$::period / $step_size}]]
    set rows [lmap t $time {
        lassign [step_at $t] step window
        if {$step < 0} {
            list $t 0.0
            continue
        }
        set input [step_power $step]
        set output_dbm [expr {$input + $gain}]
        if {$step >= 2} {
            set output_dbm [expr {$output_dbm - [drop [expr {$step - 2}] $shift]}]
        }
        if {[dict exists $drifts $input] && $t >= $window} {
            set output_dbm [expr {$output_dbm + [dict get $drifts $input] * ($t - $window) / $::t_window}]
        }
        set amplitude [expr {sqrt(2.0 * $::r_load * 1e-3 * pow(10.0, $output_dbm / 10.0))}]
        if {$t < $window - 1e-9} {
            set amplitude [expr {3.0 * $amplitude}]
        }
        list $t [expr {[waveforms::sine $t $::f_rf 33.0 $amplitude] + 0.1 * [waveforms::sine $t [expr {3 * $::f_rf}] 0.0 $amplitude] + 0.02}]
    }]
    waveforms::write_table $folder/compression_$state.dat {time vout} $rows
}

# Switch terminals
#
# A device is {name scale on}. Its drain swings A = scale 0.2 V 10^(P/20) at input P over a
# source at 0 V, with the deep n-well at vdd. An off device has its gate at 0.4 of the drain and its
# p-well at 0.3 of it, self-biased by -0.2 A, so |vds| = A, |vgs| = 0.4 A, |vgd| = 0.6 A, reverse
# 0.9 A, forward 0.5 A, well reverse vdd + 0.5 A and well forward 0.1 A - vdd. An on device has drain,
# source and p-well together and its gate at vdd + 1.05 of them, so its gate peaks vdd + 0.05 A over
# the channel, its well reverse and forward are vdd + A and A - vdd, and its other voltages are 0.
set vdd 1.8
set default_devices {{off1 1.0 0} {off2 0.5 0} {on1 1.0 1}}

proc amplitude {power scale} {
    expr {$scale * 0.2 * pow(10.0, $power / 20.0)}
}

proc device_nodes {name} {
    list ${name}_d ${name}_s ${name}_g ${name}_b dnw
}

proc switch_lines {devices} {
    join [lmap device $devices {
        concat switch [lindex $device 0] [device_nodes [lindex $device 0]]
    }] \n
}

# Write the terminals over the last t_peak of every step, as the deck does
proc write_switches {folder state devices {drop_column {}}} {
    set names {time vdd}
    foreach device $devices {
        lappend names {*}[lrange [device_nodes [lindex $device 0]] 0 3]
    }
    lappend names dnw
    set rows {}
    for {set step 0} {$step <= $::n_steps + 1} {incr step} {
        set stop [step_stop $step]
        set start [expr {$stop - $::t_peak}]
        set power [step_power $step]
        foreach t [waveforms::times [expr {$stop - $start}] [expr {$::period / 72}]] {
            set t [expr {$start + $t}]
            set phase [waveforms::sine $t $::f_rf 0.0]
            set row [list $t $::vdd]
            foreach device $devices {
                lassign $device name scale on
                set a [amplitude $power $scale]
                set drain [expr {$a * $phase}]
                if {$on} {
                    lappend row $drain $drain [expr {$::vdd + 1.05 * $drain}] $drain
                } else {
                    lappend row $drain 0.0 [expr {0.4 * $drain}] [expr {0.3 * $drain - 0.2 * $a}]
                }
            }
            lappend row $::vdd
            lappend rows $row
        }
    }
    if {$drop_column ne ""} {
        set index [lsearch -exact $names $drop_column]
        set names [lreplace $names $index $index]
        set rows [lmap row $rows {lreplace $row $index $index}]
    }
    waveforms::write_table $folder/switches_$state.dat $names $rows
}

# Write a run of every state, with the devices of each state scaled by its entry of scales
proc write_compression {name gains shifts args} {
    set folder [waveforms::folder $name]
    set states {00 01 10 11}
    if {[dict exists $args word_bits] && [dict get $args word_bits] == 3} {
        set core [format %02b [dict get $args core_word]]
        set states [list 0$core 1$core]
    }
    set devices $::default_devices
    if {[dict exists $args devices]} {
        set devices [dict get $args devices]
        dict unset args devices
    }
    set scales [lrepeat [llength $states] 1.0]
    if {[dict exists $args scales]} {
        set scales [dict get $args scales]
        dict unset args scales
    }
    foreach state $states gain $gains shift $shifts scale $scales {
        write_state $folder $state $gain $shift
        write_switches $folder $state [lmap device $devices {
            lassign $device device_name size on
            list $device_name [expr {$on ? $size : $size * $scale}] $on
        }]
    }
    set parameters [list f_rf $::f_rf r_load $::r_load p_ref_dbm $::p_ref p_max_rf_dbm $::p_max_rf \
        p_start_dbm $::p_start p_step_db $::p_step n_steps $::n_steps t_first $::t_first t_ref $::t_ref \
        t_max_rf $::t_max_rf t_step $::t_step t_window $::t_window t_peak $::t_peak word_bits 2]
    write_log $folder/run.log [dict merge $parameters $args] $devices
    return $folder
}

# Write a run.log with the parameters and the switch lines
proc write_log {path parameters {devices {}}} {
    if {![llength $devices]} {
        set devices $::default_devices
    }
    waveforms::write_log $path $parameters
    set channel [open $path a]
    puts $channel [switch_lines $devices]
    close $channel
}

proc plan_parameters {} {
    list f_rf $::f_rf r_load $::r_load p_ref_dbm $::p_ref p_max_rf_dbm $::p_max_rf p_start_dbm $::p_start \
        p_step_db $::p_step n_steps $::n_steps t_first $::t_first t_ref $::t_ref t_max_rf $::t_max_rf \
        t_step $::t_step t_window $::t_window t_peak $::t_peak word_bits 2
}

proc run_figures {folder} {
    set run [waveforms::run compression_post.tcl $folder]
    if {[dict get $run status]} {
        return -code error "compression_post failed: [dict get $run stderr]"
    }
    waveforms::figures [dict get $run stdout]
}

# Known answers
#
# Around the knee the gain falls 0.45 dB/dB, so a gain error of 0.005 dB moves P1dB by about 0.01 dB.
# A doubled dB scale or a swapped sign moves every figure by a decibel or more.
test compression-1 {known P1dB and gain, worst state first} -body {
    set figures [run_figures [write_compression compression_first {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]]
    set checks [list [lsort [lsearch -all -inline -not -glob [dict keys $figures] switch*]]]
    foreach state {00 01 10 11} p1db {15.333 17.333 19.333 17.333} gain {-2.0 -2.5 -3.0 -3.5} {
        lappend checks [near [dict get $figures p1db_${state}_dbm] $p1db 0.03] [near [dict get $figures gain_${state}_db] $gain 0.005]
    }
    lappend checks [near [dict get $figures p1db_dbm] 15.333 0.03] [expr {[dict get $figures window_drift_db] < 0.002}]
} -result {{gain_00_db gain_01_db gain_10_db gain_11_db p1db_00_dbm p1db_01_dbm p1db_10_dbm p1db_11_dbm p1db_dbm window_drift_db} 1 1 1 1 1 1 1 1 1 1}

test compression-2 {worst state last} -body {
    set figures [run_figures [write_compression compression_last {-2.0 -2.5 -3.0 -3.5} {1 2 1 -1}]]
    list [near [dict get $figures p1db_11_dbm] 13.333 0.03] [near [dict get $figures p1db_dbm] 13.333 0.03] \
        [near [dict get $figures p1db_00_dbm] 17.333 0.03]
} -result {1 1 1}

# The knee lies between the step at the stated maximum (5 dBm, no drop) and 10 dBm (1.3 dB drop).
test compression-3 {knee between the reference and the first step gives a lower bound} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_gap {-2.0 -2.5 -3.0 -3.5} {0 1 -3 1}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [near [dict get $figures p1db_10_dbm] [expr {5.0 + 5.0 / 1.3}] 0.05] \
        [near [dict get $figures p1db_dbm] [expr {5.0 + 5.0 / 1.3}] 0.05] \
        [string match "*state 10 compresses 1 dB below the first step*lower bound*" [dict get $run stderr]]
} -result {0 1 1 1}

test compression-4 {state that never compresses gives a bound, the others the worst} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_linear {-2.0 -2.5 -3.0 -3.5} {0 1 20 1}]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [dict exists $figures p1db_10_dbm] [dict get $figures p1db_10_above_dbm] \
        [near [dict get $figures p1db_dbm] 15.333 0.03] [near [dict get $figures gain_10_db] -3.0 0.005] \
        [string match "*state 10: gain stays within 1 dB of its small-signal value -*dB up to the last step, 22 dBm*" [dict get $run stderr]]
} -result {0 0 22 1 1 1}

test compression-4b {worst state found when the linear state comes first} -body {
    set figures [run_figures [write_compression compression_linear_first {-2.0 -2.5 -3.0 -3.5} {20 1 2 3}]]
    list [dict get $figures p1db_00_above_dbm] [near [dict get $figures p1db_dbm] 17.333 0.03]
} -result {22 1}

test compression-4c {no state compresses} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_none {-2.0 -2.5 -3.0 -3.5} {20 20 20 20}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no state compresses up to the last step, 22*dBm*" [dict get $run stderr]]
} -result {1 {} 1}

# Three bits: the core word with the swap straight and crossed
test compression-4d {three bits, worst with the swap straight, then crossed} -body {
    set straight [run_figures [write_compression compression_swap_straight {-2.0 -2.6} {1 2} word_bits 3 core_word 2]]
    set crossed [run_figures [write_compression compression_swap_crossed {-2.0 -2.6} {2 1} word_bits 3 core_word 1]]
    list [lsort [lsearch -all -inline -not -glob [dict keys $straight] switch*]] [near [dict get $straight p1db_dbm] 17.333 0.03] \
        [near [dict get $straight p1db_110_dbm] 19.333 0.03] [near [dict get $crossed p1db_dbm] 17.333 0.03] \
        [near [dict get $crossed p1db_001_dbm] 19.333 0.03] [near [dict get $crossed gain_101_db] -2.6 0.005]
} -result {{gain_010_db gain_110_db p1db_010_dbm p1db_110_dbm p1db_dbm window_drift_db} 1 1 1 1 1}

test compression-4e {three bits without a core word, or a word out of range} -body {
    set folder [write_compression compression_no_core {-2.0 -2.6} {1 2} word_bits 3 core_word 0]
    set parameters [dict merge [plan_parameters] {word_bits 3}]
    write_log $folder/run.log $parameters
    set missing [waveforms::run compression_post.tcl $folder]
    write_log $folder/run.log [dict merge $parameters {core_word 5}]
    set outside [waveforms::run compression_post.tcl $folder]
    list [dict get $missing status] [string match "*missing parameter core_word*" [dict get $missing stderr]] \
        [dict get $outside status] [string match "*core_word = 5* must be a whole number from 0 to 3*" [dict get $outside stderr]]
} -result {1 1 1 1}

# Settling
test compression-5 {step still moving inside its window fails} -body {
    set folder [write_compression compression_drift {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 01 -2.5 1 36 {16.0 -0.06}
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*state 01: gain moves -0.03* dB across the window at 16 dBm*held too briefly*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-5b {slight drift passes and is reported} -body {
    set folder [write_compression compression_slight {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 10 -3.0 2 36 {18.0 0.012}
    set figures [run_figures $folder]
    list [near [dict get $figures window_drift_db] 0.006 0.002] [near [dict get $figures p1db_dbm] 15.333 0.03]
} -result {1 1}

test compression-5c {drift above the knee is not read} -body {
    set folder [write_compression compression_late {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 00 -2.0 0 36 {20.0 -0.2 22.0 0.2}
    set figures [run_figures $folder]
    list [expr {[dict get $figures window_drift_db] < 0.002}] [near [dict get $figures p1db_00_dbm] 15.333 0.03]
} -result {1 1}

# Bad input
test compression-6 {missing state file} -body {
    set folder [write_compression compression_missing {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    file delete $folder/compression_10.dat
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*compression_10.dat is missing*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-6b {garbled waveform row} -body {
    set folder [write_compression compression_garbled_row {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set channel [open $folder/compression_11.dat a]
    puts $channel " 9.00000000e-08 nan"
    close $channel
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*compression_11.dat line * expected 2 numbers*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-7 {too few samples per period} -body {
    set folder [write_compression compression_sparse {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_state $folder 01 -2.5 1 6
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*state 01: too few samples*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-8 {non-numeric parameter} -body {
    set folder [write_compression compression_garbled {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set channel [open $folder/run.log a]
    puts $channel "r_load = 100ohm"
    close $channel
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*parameter r_load has value '100ohm', not a number*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-8b {log of the uniform plan, without a window} -body {
    set folder [write_compression compression_old_plan {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_log $folder/run.log [list f_rf $f_rf r_load $r_load p_start_dbm 0 p_step_db 2 n_steps 12 \
        t_step 130e-9 t_skip 110e-9 t_first 10e-9]
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*missing parameter p_ref_dbm, p_max_rf_dbm, t_ref, t_max_rf, t_window*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-9 {run shorter than its power steps} -body {
    set run [waveforms::run compression_post.tcl [write_compression compression_short {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} n_steps 8]]
    list [dict get $run status] [dict get $run stdout] [string match "*state 00: window * lies outside the record*" [dict get $run stderr]]
} -result {1 {} 1}

test compression-10 {impossible plans} -body {
    set folder [write_compression compression_plan {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set messages {}
    foreach change {{t_window 12e-9} {t_window 0} {t_max_rf 4e-9} {n_steps 2.5} {n_steps 0} {p_step_db -2}
            {p_start_dbm 0} {p_max_rf_dbm 12} {p_max_rf_dbm 0}} {
        write_log $folder/run.log [dict merge [plan_parameters] $change]
        set run [waveforms::run compression_post.tcl $folder]
        lappend messages [dict get $run status] [regexp {FAIL: (t_window|n_steps|steps must rise)} [dict get $run stderr]]
    }
    set messages
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# Switch voltages
#
# At the stated maximum (5 dBm here) A = 0.2 V 10^(5/20) = 0.35566 V. The forward voltage, 0.5 A,
# reaches 0.3 V at 20 log10(3) = 9.542 dBm, and |vds| = A reaches 1.95 V only at 19.78 dBm. A swapped
# junction sign reads 0.9 A forward and crosses at 4.44 dBm; a doubled amplitude moves every figure.
set a_max [amplitude $p_max_rf 1.0]

test switch-1 {known switch voltages, worst state and device} -body {
    set folder [write_compression switch_known {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} scales {0.8 1.0 0.9 0.7}]
    set run [waveforms::run compression_post.tcl $folder]
    set figures [waveforms::figures [dict get $run stdout]]
    set checks [list [dict get $run status] [llength [lsearch -all -glob [dict keys $figures] switch*]]]
    foreach {quantity expected} [list vds $a_max vgs_off [expr {0.4 * $a_max}] vgd_off [expr {0.6 * $a_max}] \
            reverse [expr {0.9 * $a_max}] forward [expr {0.5 * $a_max}] well_reverse [expr {$vdd + $a_max}] \
            well_forward [expr {$a_max - $vdd}] gate_on [expr {$vdd + 0.05 * $a_max}]] {
        lappend checks [near [dict get $figures switch1_${quantity}_v] $expected 0.002]
    }
    lappend checks [dict get $figures switch1_dbm] [near [dict get $figures switch8_vds_v] [amplitude 22 1.0] 0.01] \
        [near [dict get $figures switch_judged_v] $a_max 0.002] [near [dict get $figures switch_forward_v] [expr {0.5 * $a_max}] 0.002] \
        [near [dict get $figures switch_crossing_dbm] [expr {20.0 * log10(3.0)}] 0.02] \
        [string match "*5 dBm: largest judged 0.356 V (vds of off1 in 01), forward 0.178 V (forward of off1 in 01)*" [dict get $run stderr]]
} -result {0 84 1 1 1 1 1 1 1 1 5 1 1 1 1 1}

test switch-2 {worst device in either order} -body {
    set values {}
    foreach devices {{{small 0.5 0} {large 1.2 0} {on1 1.0 1}} {{on1 1.0 1} {large 1.2 0} {small 0.5 0}}} {
        set run [waveforms::run compression_post.tcl [write_compression switch_order {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} \
            devices $devices scales {1.0 0.9 0.8 0.7}]]
        set figures [waveforms::figures [dict get $run stdout]]
        lappend values [near [dict get $figures switch_judged_v] [expr {1.2 * $a_max}] 0.002] \
            [near [dict get $figures switch1_reverse_v] [expr {1.08 * $a_max}] 0.002] \
            [string match "*5 dBm: largest judged * (vds of large in 00)*" [dict get $run stderr]]
    }
    set values
} -result {1 1 1 1 1 1}

test switch-3 {no crossing inside the sweep, and a crossing at the first step} -body {
    set low [waveforms::run compression_post.tcl [write_compression switch_low {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} \
        devices {{off1 1.0 0} {on1 0.05 1}} scales {0.05 0.05 0.05 0.05}]]
    set high [waveforms::run compression_post.tcl [write_compression switch_high {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} scales {10 1 1 1}]]
    set low_figures [waveforms::figures [dict get $low stdout]]
    set high_figures [waveforms::figures [dict get $high stdout]]
    list [dict get $low_figures switch_crossing_above_dbm] [dict exists $low_figures switch_crossing_dbm] \
        [string match "*no judged voltage reaches the kit's range up to 22 dBm*" [dict get $low stderr]] \
        [dict get $high_figures switch_crossing_dbm] [string match "*past the kit's range at the first step*" [dict get $high stderr]]
} -result {22 0 1 0 1}

test switch-4 {missing terminal column} -body {
    set folder [write_compression switch_missing_node {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    write_switches $folder 10 $default_devices off2_b
    set run [waveforms::run compression_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*switches_10.dat: missing column off2_b*" [dict get $run stderr]]
} -result {1 {} 1}

test switch-4b {missing terminal file, and a log without switch lines} -body {
    set folder [write_compression switch_missing_file {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    file delete $folder/switches_11.dat
    set missing [waveforms::run compression_post.tcl $folder]
    set folder [write_compression switch_no_lines {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    waveforms::write_log $folder/run.log [plan_parameters]
    set unlisted [waveforms::run compression_post.tcl $folder]
    list [dict get $missing status] [string match "*switches_11.dat is missing*" [dict get $missing stderr]] \
        [dict get $unlisted status] [string match "*no switch lines, so no device voltage can be read*" [dict get $unlisted stderr]]
} -result {1 1 1 1}

test switch-4c {malformed and repeated switch lines} -body {
    set folder [write_compression switch_bad_line {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set channel [open $folder/run.log a]
    puts $channel "switch off3 off3_d off3_s off3_g off3_b"
    close $channel
    set short [waveforms::run compression_post.tcl $folder]
    write_log $folder/run.log [plan_parameters]
    set channel [open $folder/run.log a]
    puts $channel [switch_lines {{off1 1.0 0}}]
    close $channel
    set twice [waveforms::run compression_post.tcl $folder]
    list [dict get $short status] [string match "*must give a name and five nets*" [dict get $short stderr]] \
        [dict get $twice status] [string match "*switch off1 is listed twice*" [dict get $twice stderr]]
} -result {1 1 1 1}

test switch-5 {no off device} -body {
    set run [waveforms::run compression_post.tcl [write_compression switch_all_on {-2.0 -2.5 -3.0 -3.5} {0 1 2 1} \
        devices {{on1 1.0 1} {on2 0.5 1}}]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*state 00, 0 dBm: no switch is off from * so vgs_off can't be read*" [dict get $run stderr]]
} -result {1 {} 1}

test switch-6 {peak window outside the settled window} -body {
    set folder [write_compression switch_peak_window {-2.0 -2.5 -3.0 -3.5} {0 1 2 1}]
    set messages {}
    foreach change {{t_peak 0} {t_peak 8e-9}} {
        write_log $folder/run.log [dict merge [plan_parameters] $change]
        set run [waveforms::run compression_post.tcl $folder]
        lappend messages [dict get $run status] [string match "*t_peak = * must be positive and fit inside t_window*" [dict get $run stderr]]
    }
    set messages
} -result {1 1 1 1}

waveforms::cleanup
cleanupTests
