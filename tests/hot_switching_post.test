# Hot switching post script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]

set f_rf 2.44e9
set period [expr {1.0 / $f_rf}]
set vdd 1.8
set t_switch 30e-9
set t_before 10e-9
set t_stop 45e-9

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Return the drain amplitude of a run at t: amplitude, raised by burst for 2 ns after the change
proc drain_amplitude {t amplitude burst} {
    if {$t >= $::t_switch && $t < $::t_switch + 2e-9} {
        return [expr {$amplitude * $burst}]
    }
    return $amplitude
}

# Write one run from word: off1 stays off with its drain at amplitude, on1 stays on, and flip goes
# from on to off at the change
#
# An off device has its gate at 0.4 and its p-well at 0.3 of its drain, self-biased by -0.2 of its
# amplitude, so |vds| is the amplitude and the forward voltage half of it, as in compression_post.test.
proc write_run {folder word amplitude burst {drop_column {}}} {
    set names {time vout vdd}
    foreach name {off1 on1 flip} {
        lappend names ${name}_d ${name}_s ${name}_g ${name}_b
    }
    lappend names dnw
    set rows {}
    set start [expr {$::t_switch - $::t_before}]
    foreach t [waveforms::times [expr {$::t_stop - $start}] [expr {$::period / 48}]] {
        set t [expr {$start + $t}]
        set phase [waveforms::sine $t $::f_rf 0.0]
        set a [drain_amplitude $t $amplitude $burst]
        set drain [expr {$a * $phase}]
        set row [list $t [expr {0.5 * $drain}] $::vdd]
        lappend row $drain 0.0 [expr {0.4 * $drain}] [expr {0.3 * $drain - 0.2 * $a}]
        set small [expr {0.2 * $phase}]
        lappend row $small $small [expr {$::vdd + $small}] $small
        if {$t < $::t_switch} {
            lappend row $small $small [expr {$::vdd + $small}] $small
        } else {
            lappend row $small 0.0 [expr {0.4 * $small}] [expr {0.3 * $small - 0.04}]
        }
        lappend row $::vdd
        lappend rows $row
    }
    if {$drop_column ne ""} {
        set index [lsearch -exact $names $drop_column]
        set names [lreplace $names $index $index]
        set rows [lmap row $rows {lreplace $row $index $index}]
    }
    waveforms::write_table $folder/hot_switching_$word.dat $names $rows
}

proc write_log {folder {words {00 11}} {parameters {}}} {
    set values [dict merge [list f_rf $::f_rf p_max_rf_dbm 4 t_switch $::t_switch t_before $::t_before t_stop $::t_stop] $parameters]
    waveforms::write_log $folder/run.log $values
    set channel [open $folder/run.log a]
    foreach name {off1 on1 flip} {
        puts $channel "switch $name ${name}_d ${name}_s ${name}_g ${name}_b dnw"
    }
    foreach word $words {
        puts $channel "hot switching run from word $word"
    }
    close $channel
}

# 0.5 V on off1 in the run from 00 with a burst of 1.5 times, 0.4 V from 11 with a burst of 2.5 times
proc write_hot {name} {
    set folder [waveforms::folder $name]
    write_run $folder 00 0.5 1.5
    write_run $folder 11 0.4 2.5
    write_log $folder
    return $folder
}

# Known answers
#
# The burst sets the peak through the change (0.75 V and 1.0 V), the steady windows read the
# amplitude, and the forward voltage is half the drain's.
test hot-1 {known voltages before, through and after the change} -body {
    set run [waveforms::run hot_switching_post.tcl [write_hot hot_known]]
    set figures [waveforms::figures [dict get $run stdout]]
    list [dict get $run status] [near [dict get $figures hot_00_11_before_judged_v] 0.5 0.002] \
        [near [dict get $figures hot_00_11_after_judged_v] 0.5 0.002] [near [dict get $figures hot_00_11_vds_v] 0.75 0.003] \
        [near [dict get $figures hot_00_11_forward_v] 0.375 0.003] [near [dict get $figures hot_11_00_judged_v] 1.0 0.004] \
        [near [dict get $figures hot_judged_v] 1.0 0.004] [near [dict get $figures hot_forward_v] 0.5 0.004] \
        [near [dict get $figures hot_00_11_gate_on_v] [expr {$vdd}] 0.002] [near [dict get $figures hot_00_11_vgd_off_v] 0.45 0.003] \
        [string match "*00_11: vds 0.750 V (off1) at * ns after the change*" [dict get $run stderr]]
} -result {0 1 1 1 1 1 1 1 1 1 1}

# Bad input
test hot-2 {missing terminal column} -body {
    set folder [write_hot hot_missing_node]
    write_run $folder 11 0.4 2.5 flip_b
    set run [waveforms::run hot_switching_post.tcl $folder]
    list [dict get $run status] [dict get $run stdout] [string match "*hot_switching_11.dat: missing column flip_b*" [dict get $run stderr]]
} -result {1 {} 1}

test hot-3 {missing run file, and a log without runs} -body {
    set folder [write_hot hot_missing_file]
    file delete $folder/hot_switching_00.dat
    set missing [waveforms::run hot_switching_post.tcl $folder]
    set folder [write_hot hot_no_runs]
    write_log $folder {}
    set unlisted [waveforms::run hot_switching_post.tcl $folder]
    list [dict get $missing status] [string match "*hot_switching_00.dat is missing*" [dict get $missing stderr]] \
        [dict get $unlisted status] [string match "*no hot switching run is listed*" [dict get $unlisted stderr]]
} -result {1 1 1 1}

test hot-4 {record too short around the change} -body {
    set folder [write_hot hot_short]
    write_log $folder {00 11} [list t_stop [expr {$t_switch + 8e-9}]]
    set run [waveforms::run hot_switching_post.tcl $folder]
    list [dict get $run status] [string match "*the record after t_switch must each hold the * s steady window*" [dict get $run stderr]]
} -result {1 1}

waveforms::cleanup
cleanupTests
