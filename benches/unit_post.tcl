#!/usr/bin/env tclsh
# Phase step of one unit, HP against LP or cross against straight

source [file join [file dirname [file normalize [info script]]] sparam_post.tcl]

measure::main unit_post {
    set folder [measure::run_folder $argv]
    set band [sparam::read_band $folder]
    set step [dict get [measure::read_parameters [file join $folder run.log] {step_deg}] step_deg]
    if {!($step > 0.0 && $step <= 180.0)} {
        measure::fail "step_deg = $step must lie above 0 and at most 180 deg"
    }
    set lp [sparam::read_state [file join $folder unit_0.dat] $band]
    set hp [sparam::read_state [file join $folder unit_1.dat] $band]
    puts stderr "unit_post: LP and HP, [dict get $band n_points] frequencies, step $step deg, from $folder"

    # Compare the HP lead with the step at every frequency
    set errors [lmap phase_lp [sparam::phases $lp s21 LP] phase_hp [sparam::phases $hp s21 HP] {
        expr {abs([measure::wrap [expr {$phase_hp - $phase_lp - $step}]])}
    }]

    # Take the loss of each state and the match of both ports
    set returns {}
    foreach state [list $lp $hp] name {LP HP} {
        lappend returns {*}[sparam::losses $state s11 $name] {*}[sparam::losses $state s22 $name]
    }

    list \
        step_error_deg [measure::worst $errors max] \
        il_lp_db [measure::worst [sparam::losses $lp s21 LP] max] \
        il_hp_db [measure::worst [sparam::losses $hp s21 HP] max] \
        rl_min_db [measure::worst $returns min]
}
