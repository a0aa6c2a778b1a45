#!/usr/bin/env tclsh
# Wake-up from enable

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main wake_post {
    set folder [measure::run_folder $argv]
    set parameters [measure::read_parameters [file join $folder run.log] {f_rf t_en t_clk hold_cycles t_end}]
    dict with parameters {}
    set table [measure::read_table [file join $folder wake.dat] {vin vout}]
    puts stderr "wake_post: [llength [dict get $table time]] samples from $folder"

    # Check the run covers both phase windows
    set first [lindex [dict get $table time] 0]
    set last [lindex [dict get $table time] end]
    if {$first > $t_en - 50e-9} {
        measure::fail [format "record starts at %.3f ns, after the reference window from %.3f ns" [expr {$first * 1e9}] [expr {($t_en - 50e-9) * 1e9}]]
    }
    if {$last < $t_end - 1e-3 / $f_rf} {
        measure::fail [format "record ends at %.3f ns, before t_end = %.3f ns" [expr {$last * 1e9}] [expr {$t_end * 1e9}]]
    }

    # Phase every output cycle
    set cycles [measure::cycle_phases $f_rf \
        [measure::rising_crossings [dict get $table time] [dict get $table vin]] \
        [measure::rising_crossings [dict get $table time] [dict get $table vout]]]

    measure::wake_up $cycles $f_rf $t_en $t_clk $hold_cycles [expr {$t_end - 20e-9}] $t_end
}
