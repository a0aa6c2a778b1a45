# Supply current post script of the macro

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set t_clk 50e-9
set t_end 2e-6
set parameters [list v_switch 0.9 t_clk $t_clk cycles 16 delay 300e-9 word_bits 2]

# Write a run whose bits rise at the given times and whose supply draws a base current with a pulse
# of ten times it over the first tenth of every cycle, so the mean is twice the base. A 1 mA spike
# lies 100 ns after the later bit, inside the delay.
proc write_run {name args} {
    set options [dict merge [dict create rise45 200e-9 rise90 250e-9 rise180 {} base 1.5e-6 stop $::t_end \
        parameters $::parameters] $args]
    dict with options {}
    set folder [waveforms::folder $name]
    set spike [expr {max($rise45, $rise90, [expr {$rise180 eq "" ? 0.0 : $rise180}]) + 100e-9}]
    set breakpoints {}
    for {set t 0.0} {$t < $stop} {set t [expr {$t + $::t_clk}]} {
        lappend breakpoints $t [expr {$t + $::t_clk / 10}]
    }
    set time [waveforms::times $stop 1e-9 $breakpoints]
    set rows [lmap t $time {
        set phase [expr {fmod($t, $::t_clk) / $::t_clk}]
        set current [expr {$phase < 0.1 ? 10 * $base : $base}]
        if {abs($t - $spike) < 2e-9} {
            set current 1e-3
        }
        set row [list $t [waveforms::pulse $t $rise45 1 1.8] [waveforms::pulse $t $rise90 1 1.8]]
        if {$rise180 ne ""} {
            lappend row [waveforms::pulse $t $rise180 1 1.8]
        }
        lappend row [expr {-$current}]
    }]
    set columns [expr {$rise180 eq "" ? {time b45 b90 idd} : {time b45 b90 b180 idd}}]
    waveforms::write_table $folder/macro_supply.dat $columns $rows
    waveforms::write_log $folder/run.log $parameters
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test known_mean {a 1.5 uA base with tenfold pulses a tenth of each cycle gives 2.85 uA} -body {
    set run [waveforms::run macro_supply_post.tcl [write_run known]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [lsort [dict keys $figures]] \
        [near [dict get $figures idd_ua] 2.85 0.03] \
        [near [dict get $figures last_switch_us] 0.2501 0.0005] \
        [near [dict get $figures idd_window_us] 0.5501 0.0005]
} -result {0 {idd_ua idd_window_us last_switch_us} 1 1 1}

test later_bit_in_either_order {the window follows whichever bit rises later} -body {
    set first [waveforms::figures [dict get [waveforms::run macro_supply_post.tcl [write_run b90_later rise45 200e-9 rise90 400e-9]] stdout]]
    set second [waveforms::figures [dict get [waveforms::run macro_supply_post.tcl [write_run b45_later rise45 400e-9 rise90 200e-9]] stdout]]
    list [near [dict get $first last_switch_us] 0.4001 0.0005] [near [dict get $second last_switch_us] 0.4001 0.0005]
} -result {1 1}

test spike_in_the_window {a bit that rises 150 ns later brings the 1 mA spike into the window} -body {
    set run [waveforms::run macro_supply_post.tcl [write_run spike_in rise45 200e-9 rise90 250e-9 \
        parameters [list v_switch 0.9 t_clk $t_clk cycles 16 delay 50e-9 word_bits 2]]]
    set figures [waveforms::figures [dict get $run stdout]]
    expr {[dict get $figures idd_ua] > 5.0}
} -result 1

test third_bit_last {three bits: the window follows b180 when it rises last, and not when it rises first} -body {
    set three [dict replace $parameters word_bits 3]
    set late [waveforms::figures [dict get [waveforms::run macro_supply_post.tcl [write_run supply_b180_late rise180 400e-9 parameters $three]] stdout]]
    set early [waveforms::figures [dict get [waveforms::run macro_supply_post.tcl [write_run supply_b180_early rise180 100e-9 parameters $three]] stdout]]
    list [near [dict get $late last_switch_us] 0.4 0.002] [near [dict get $late idd_ua] 2.85 0.03] \
        [near [dict get $early last_switch_us] 0.25 0.002] [near [dict get $early idd_ua] 2.85 0.03]
} -result {1 1 1 1}

test third_bit_missing {three bits without a b180 column fails} -body {
    set run [waveforms::run macro_supply_post.tcl [write_run supply_no_b180 parameters [dict replace $parameters word_bits 3]]]
    list [dict get $run status] [string match "*missing column b180*" [dict get $run stderr]]
} -result {1 1}

test window_past_the_end {a window that runs past the record fails} -body {
    set run [waveforms::run macro_supply_post.tcl [write_run short stop 1.2e-6]]
    list [dict get $run status] [dict get $run stdout] [string match "*window*outside the record*" [dict get $run stderr]]
} -result {1 {} 1}

test bit_never_rises {a bit that stays low fails, as the word was not applied} -body {
    set run [waveforms::run macro_supply_post.tcl [write_run stuck rise90 3e-6]]
    list [dict get $run status] [string match "*b90 never rises*" [dict get $run stderr]]
} -result {1 1}

test missing_waveform {a run folder without the waveform fails} -body {
    set folder [write_run missing]
    file delete $folder/macro_supply.dat
    set run [waveforms::run macro_supply_post.tcl $folder]
    list [dict get $run status] [string match "*macro_supply.dat is missing*" [dict get $run stderr]]
} -result {1 1}

test garbled_row {a row that is no number fails} -body {
    set folder [write_run garbled]
    set channel [open $folder/macro_supply.dat a]
    puts $channel " 2.1e-06 1.8 1.8 nan"
    close $channel
    set run [waveforms::run macro_supply_post.tcl $folder]
    list [dict get $run status] [string match "*expected 4 numbers*" [dict get $run stderr]]
} -result {1 1}

test missing_parameter {a log without the delay fails} -body {
    set run [waveforms::run macro_supply_post.tcl [write_run no_delay parameters [list v_switch 0.9 t_clk $t_clk cycles 16]]]
    list [dict get $run status] [string match "*missing parameter delay*" [dict get $run stderr]]
} -result {1 1}

waveforms::cleanup
cleanupTests
