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

    # Find the reference and final phases
    set reference [measure::window_phase $cycles [expr {$t_en - 50e-9}] $t_en "reference window"]
    set final [measure::window_phase $cycles [expr {$t_end - 20e-9}] [expr {$t_end + 1e-3 / $f_rf}] "final window"]

    # Check the reference holds through the synchroniser
    set hold_end [expr {$t_en + $hold_cycles * $t_clk}]
    set held [measure::cycles_within $cycles $t_en $hold_end]
    if {![llength $held]} {
        measure::fail [format "no output cycles from t_en to %.3f ns, so the reference hold cannot be checked" [expr {$hold_end * 1e9}]]
    }
    foreach cycle $held {
        lassign $cycle t phase
        if {abs([measure::wrap [expr {$phase - $reference}]]) > 2.0} {
            measure::fail [format "phase %.2f deg at %.3f ns leaves the reference %.2f deg by more than 2 deg before %.3f ns (t_en + %g clock cycles)" \
                $phase [expr {$t * 1e9}] $reference [expr {$hold_end * 1e9}] $hold_cycles]
        }
    }

    # Check the phase step
    set step [measure::wrap [expr {$final - $reference}]]
    if {abs($step - 135.0) > 5.0} {
        measure::fail [format "phase step %.2f deg (from %.2f to %.2f deg) is outside 135 +/- 5 deg" $step $reference $final]
    }

    # Time the settling
    set settled [measure::settled_from [measure::cycles_within $cycles $t_en [expr {$t_end + 1e-3 / $f_rf}]] $final 2.0]
    if {$settled > $t_end - 20e-9} {
        measure::fail [format "phase settles at %.3f ns, inside the final 20 ns window, so the final phase is not settled" [expr {$settled * 1e9}]]
    }

    list \
        wake_us [expr {($settled - $t_en) * 1e6}] \
        phase_ref_deg $reference \
        phase_final_deg $final \
        phase_step_deg $step \
        final_hold_ns [expr {($t_end - $settled) * 1e9}]
}
