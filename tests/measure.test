# Shared measurement procedures

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]
source [file join $here .. benches measure.tcl]

set f_rf 2.44e9
set period [expr {1.0 / $f_rf}]

# Return a sine record at f_rf with uneven steps
proc sine_record {stop degrees {amplitude 1.0} {offset 0.0}} {
    set time [waveforms::times $stop [expr {$::period / 24}]]
    list $time [lmap t $time {expr {[waveforms::sine $t $::f_rf $degrees $amplitude] + $offset}}]
}

proc mean_phase {cycles} {
    measure::circular_mean [lmap cycle $cycles {lindex $cycle 1}]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Phase arithmetic

test wrap-1 {wrap lands in (-180, 180]} -body {
    lmap angle {0 190 -190 180 -180 540 -540 359.5 725} {measure::wrap $angle}
} -result {0.0 -170.0 170.0 180.0 180.0 180.0 180.0 -0.5 5.0}

test circular-mean-1 {mean across 0 is 0, not 180} -body {
    near [measure::circular_mean {350 10 355 5}] 0.0 1e-9
} -result 1

test circular-mean-2 {mean across 180 is 180} -body {
    near [expr {abs([measure::circular_mean {170 -170}])}] 180.0 1e-9
} -result 1

test circular-mean-3 {plain mean of close angles} -body {
    near [measure::circular_mean {-30 -20 -10}] -20.0 1e-9
} -result 1

test circular-mean-4 {no angles fails} -body {
    waveforms::failure {measure::circular_mean {}}
} -result {no phases to average}

test relative-phases-1 {phases relative to the first, wrapped} -body {
    lmap phase [measure::relative_phases {170 -143 -103 -54}] {format %.3f $phase}
} -result {0.000 47.000 87.000 136.000}

test rms-phase-error-1 {errors of 0, 2, -3 and 1 deg} -body {
    near [measure::rms_phase_error {-40 7 47 96} 45.0] [expr {sqrt(3.5)}] 1e-9
} -result 1

test rms-phase-error-2 {errors wrap across 180} -body {
    near [measure::rms_phase_error {170 -141 -103 -56} 45.0] [expr {sqrt((16 + 9 + 1) / 4.0)}] 1e-9
} -result 1

test worst-1 {least value, worst first} -body {
    measure::worst {-3.5 2.0 7.25 0.5}
} -result -3.5

test worst-2 {least value, worst last} -body {
    measure::worst {2.0 7.25 0.5 -3.5}
} -result -3.5

test worst-3 {largest value, worst first and last} -body {
    list [measure::worst {9 1 2 3} max] [measure::worst {1 2 3 9} max]
} -result {9 9}

test worst-4 {no values fails} -body {
    waveforms::failure {measure::worst {}}
} -result {no values to pick the worst from}

# Crossings

test rising-crossings-1 {crossings of a sine with a 60 deg lead} -body {
    lassign [sine_record [expr {10 * $period}] 60.0] time values
    set crossings [measure::rising_crossings $time $values]
    set errors [lmap t $crossings n {1 2 3 4 5 6 7 8 9 10} {
        expr {abs($t - ($n - 60.0 / 360.0) * $period)}
    }]
    list [llength $crossings] [expr {[measure::worst $errors max] < 1e-13}]
} -result {10 1}

test rising-crossings-2 {level crossing of a ramp, rising only} -body {
    set time {0 1e-9 2e-9 3e-9 4e-9}
    set values {0 0.6 1.8 0.3 0}
    list [measure::rising_crossings $time $values 0.9] [measure::falling_crossings $time $values 0.9]
} -result {1.25e-9 2.6e-9}

test interpolate-1 {linear value between samples and outside} -body {
    list [measure::interpolate {0 1 3} {0 10 30} 2.5] [waveforms::failure {measure::interpolate {0 1 3} {0 10 30} 4}]
} -result {25.0 {time 4 lies outside the record (0 to 3)}}

# Cycle phases

test cycle-phases-1 {leads are positive and lags negative} -body {
    set results {}
    foreach degrees {30 -70 170 -100 5} {
        lassign [sine_record [expr {40 * $period}] 20.0] time input
        lassign [sine_record [expr {40 * $period}] [expr {20.0 + $degrees}] 0.7] time output
        set cycles [measure::cycle_phases $f_rf [measure::rising_crossings $time $input] [measure::rising_crossings $time $output]]
        lappend results [near [mean_phase $cycles] $degrees 0.01]
    }
    set results
} -result {1 1 1 1 1}

test cycle-phases-2 {every cycle carries its own phase} -body {
    lassign [sine_record [expr {20 * $period}] 0.0] time input
    set output [lmap t $time {waveforms::sine $t $f_rf [expr {$t < 10 * $period ? -30.0 : 45.0}]}]
    set cycles [measure::cycle_phases $f_rf [measure::rising_crossings $time $input] [measure::rising_crossings $time $output]]
    list [near [lindex $cycles 2 1] -30.0 0.1] [near [lindex $cycles end 1] 45.0 0.1]
} -result {1 1}

test cycle-phases-3 {input not at f_rf fails} -body {
    lassign [sine_record [expr {400 * $period}] 0.0] time input
    set crossings [measure::rising_crossings $time $input]
    waveforms::failure {measure::cycle_phases 2.40e9 $crossings $crossings}
} -match glob -result {input crossings spread over the period*not a clean sine at f_rf = 2.4e+09 Hz}

test cycle-phases-4 {output with no crossings fails} -body {
    lassign [sine_record [expr {10 * $period}] 0.0] time input
    waveforms::failure {measure::cycle_phases $f_rf [measure::rising_crossings $time $input] {}}
} -result {output has no rising zero crossings}

test cycle-phases-5 {input with one crossing fails} -body {
    waveforms::failure {measure::cycle_phases $f_rf {1e-9} {1e-9 2e-9}}
} -result {input has 1 rising zero crossings, too few}

test window-phase-1 {fewer than 10 cycles fails} -body {
    set cycles [lmap k {1 2 3 4 5 6 7 8 9 10 11 12} {list [expr {$k * $period}] 10.0}]
    list [near [measure::window_phase $cycles 0 1 "test"] 10.0 1e-9] \
        [waveforms::failure {measure::window_phase $cycles [expr {3.5 * $period}] 10e-9 "test"}]
} -result {1 {test: 9 output cycles from 1.434 ns to 10.000 ns, fewer than 10}}

test settled-from-1 {crossing after the last stray cycle} -body {
    set cycles {{1.0 50} {2.0 60} {3.0 88} {4.0 91} {5.0 86} {6.0 89.5} {7.0 90.5}}
    measure::settled_from $cycles 90.0 2.0
} -result 6.0

test settled-from-2 {no stray cycle gives the first crossing} -body {
    measure::settled_from {{1.0 -179} {2.0 179.5} {3.0 -179.9}} 180.0 2.0
} -result 1.0

test settled-from-3 {stray last cycle fails} -body {
    waveforms::failure {measure::settled_from {{1e-9 90} {2e-9 90} {3e-9 95}} 90.0 2.0}
} -result {phase 95.00 deg at 3.000 ns, the last cycle, is still more than 2 deg from 90.00 deg}

# Amplitude and power

test dft-amplitude-1 {fundamental amid offset and third harmonic} -body {
    set time [waveforms::times [expr {30 * $period}] [expr {$period / 24}]]
    set values [lmap t $time {
        expr {[waveforms::sine $t $f_rf 37.0 0.3] + 0.2 * [waveforms::sine $t [expr {3 * $f_rf}] 10.0] + 0.15}
    }]
    set amplitude [measure::dft_amplitude $time $values $f_rf [expr {2.3 * $period}] [expr {28.9 * $period}]]
    near $amplitude 0.3 0.001
} -result 1

test dft-amplitude-2 {too few samples per period fails} -body {
    set time [waveforms::times [expr {30 * $period}] [expr {$period / 6}]]
    set values [lmap t $time {waveforms::sine $t $f_rf 0.0}]
    waveforms::failure {measure::dft_amplitude $time $values $f_rf 0 [expr {20 * $period}]}
} -match glob -result {too few samples: a time step of * ps from 0.000 ns to 8.197 ns exceeds 1/10 of the RF period}

test dft-amplitude-3 {window shorter than a period fails} -body {
    lassign [sine_record [expr {10 * $period}] 0.0] time values
    waveforms::failure {measure::dft_amplitude $time $values $f_rf 0 [expr {0.9 * $period}]}
} -result {window 0.000 ns to 0.369 ns is shorter than one RF period}

test dft-amplitude-4 {window past the record fails} -body {
    lassign [sine_record [expr {10 * $period}] 0.0] time values
    waveforms::failure {measure::dft_amplitude $time $values $f_rf [expr {5 * $period}] [expr {12 * $period}]}
} -match glob -result {window 2.049 ns to 4.918 ns lies outside the record*}

test power-dbm-1 {1 V and 0.1 V amplitude into 100 ohm} -body {
    list [format %.4f [measure::power_dbm 1.0 100]] [format %.4f [measure::power_dbm 0.1 100]]
} -result {6.9897 -13.0103}

test power-dbm-2 {no amplitude fails} -body {
    waveforms::failure {measure::power_dbm 0.0 100}
} -result {output amplitude is 0.0, so its power has no dBm value}

test p1db-1 {interpolated between the bracketing steps} -body {
    format %.6f [measure::p1db {-10 -8 -6 -4 -2 0} {10 10 9.8 9.5 8.8 8}]
} -result -2.571429

test p1db-2 {gain expansion ahead of compression} -body {
    format %.6f [measure::p1db {0 1 2 3} {-3.0 -2.6 -3.5 -4.6}]
} -result 2.454545

test p1db-3 {no compression fails and names the last power} -body {
    waveforms::failure {measure::p1db {-10 -5 0} {10 9.8 9.2}}
} -result {gain stays within 1 dB of its small-signal value 10.000 dB up to the last step, 0 dBm}

# Input files

set folder [waveforms::folder measure_inputs]

test read-table-1 {columns found by name in any order} -body {
    waveforms::write_table $folder/a.dat {time vout ready vin} {{0 1 2 3} {1e-12 -1.5e-3 1.8 4e1} {3e-12 2 3 4}}
    set table [measure::read_table $folder/a.dat {vin vout}]
    list [dict get $table time] [dict get $table vin] [dict get $table vout]
} -result {{0.0 1e-12 3e-12} {3.0 40.0 4.0} {1.0 -0.0015 2.0}}

test read-table-2 {missing column fails} -body {
    waveforms::write_table $folder/b.dat {time vin vout} {{0 1 2} {1e-12 1 2}}
    waveforms::failure {measure::read_table $folder/b.dat {vin vout ready}}
} -match glob -result {*b.dat: missing column ready (found time, vin, vout)}

test read-table-3 {non-numeric row fails with its line} -body {
    set channel [open $folder/c.dat w]
    puts $channel " time vin vout\n 0 1 2\n 1e-12 nan 2\n 2e-12 1 2"
    close $channel
    waveforms::failure {measure::read_table $folder/c.dat {vin vout}}
} -match glob -result {*c.dat line 3: expected 3 numbers, found '1e-12 nan 2'}

test read-table-4 {short row fails} -body {
    set channel [open $folder/d.dat w]
    puts $channel " time vin vout\n 0 1 2\n 1e-12 1 2\n 2e-12 1.5e"
    close $channel
    waveforms::failure {measure::read_table $folder/d.dat {vin vout}}
} -match glob -result {*d.dat line 4: expected 3 numbers, found '2e-12 1.5e'}

test read-table-5 {missing file fails} -body {
    waveforms::failure {measure::read_table $folder/none.dat {vin}}
} -match glob -result {waveform file */none.dat is missing}

test read-table-6 {header of numbers fails} -body {
    waveforms::write_table $folder/e.dat {0 1 2} {{1e-12 1 2} {2e-12 1 2}}
    waveforms::failure {measure::read_table $folder/e.dat {vin}}
} -match glob -result {*e.dat: first line holds numbers, not vector names*}

test read-table-7 {time running backwards fails} -body {
    waveforms::write_table $folder/f.dat {time vin} {{0 1} {2e-12 1} {1e-12 1}}
    waveforms::failure {measure::read_table $folder/f.dat {vin}}
} -match glob -result {*f.dat line 4: time 1e-12 runs backwards from 2e-12}

test read-table-8 {one row is too few samples} -body {
    waveforms::write_table $folder/g.dat {time vin} {{0 1}}
    waveforms::failure {measure::read_table $folder/g.dat {vin}}
} -match glob -result {*g.dat: 1 data rows, too few samples}

test read-parameters-1 {indented, embedded and repeated names} -body {
    set channel [open $folder/run.log w]
    puts $channel "Circuit: bench\n  t_vdd = 9\n vdd = 1.62\nvdd = 1.8\nnote: f_rf = 2.44e9 (source)\n  t_en=1.0e-07"
    close $channel
    measure::read_parameters $folder/run.log {vdd f_rf t_en}
} -result {vdd 1.8 f_rf 2440000000.0 t_en 1e-7}

test read-parameters-2 {missing parameters fail, named} -body {
    waveforms::failure {measure::read_parameters $folder/run.log {vdd t_word1 t_end}}
} -match glob -result {*run.log: missing parameter t_word1, t_end}

test read-parameters-3 {non-numeric value fails} -body {
    set channel [open $folder/bad.log w]
    puts $channel "f_rf = 2.44e9\nf_rf = 2.44G\n"
    close $channel
    waveforms::failure {measure::read_parameters $folder/bad.log {f_rf}}
} -match glob -result {*bad.log: parameter f_rf has value '2.44G', not a number}

test read-parameters-4 {missing log fails} -body {
    waveforms::failure {measure::read_parameters $folder/none.log {f_rf}}
} -match glob -result {log file */none.log is missing}

test run-folder-1 {argument overrides SIGNOFF_DIR} -body {
    set ::env(SIGNOFF_DIR) /nonexistent
    set result [measure::run_folder [list $folder]]
    unset ::env(SIGNOFF_DIR)
    expr {$result eq $folder}
} -result 1

test run-folder-2 {SIGNOFF_DIR without argument} -body {
    set ::env(SIGNOFF_DIR) $folder
    set result [measure::run_folder {}]
    unset ::env(SIGNOFF_DIR)
    expr {$result eq $folder}
} -result 1

test run-folder-3 {no folder at all fails} -body {
    unset -nocomplain ::env(SIGNOFF_DIR)
    list [waveforms::failure {measure::run_folder {}}] [waveforms::failure {measure::run_folder /nonexistent}]
} -result {{no run folder: give it as the argument or set SIGNOFF_DIR} {run folder /nonexistent does not exist}}

# ngspice on cases/rc_lag.cir

test ngspice-1 {RC corner lags 45 deg and loses 3 dB} -body {
    set run [waveforms::folder rc_lag]
    set directory [pwd]
    cd $run
    try {
        exec ngspice -b [file join $here cases rc_lag.cir] >& rc_lag.log
    } trap CHILDSTATUS {} {
        set channel [open rc_lag.log r]
        set log [string trim [read $channel]]
        close $channel
        error "ngspice failed on rc_lag.cir:\n[join [lrange [split $log \n] end-9 end] \n]"
    } finally {
        cd $directory
    }
    set parameters [measure::read_parameters $run/rc_lag.log {f_rf amplitude}]
    set table [measure::read_table $run/rc_lag.dat {vin vout}]
    set frequency [dict get $parameters f_rf]
    set cycles [measure::cycle_phases $frequency \
        [measure::rising_crossings [dict get $table time] [dict get $table vin]] \
        [measure::rising_crossings [dict get $table time] [dict get $table vout]]]
    set phase [mean_phase [measure::cycles_within $cycles 1e-9 10e-9]]
    set amplitude [measure::dft_amplitude [dict get $table time] [dict get $table vout] $frequency 1e-9 10e-9]
    list [near $phase -45.0 0.5] [near [expr {$amplitude / [dict get $parameters amplitude]}] [expr {sqrt(0.5)}] 0.005]
} -result {1 1}

waveforms::cleanup
cleanupTests
