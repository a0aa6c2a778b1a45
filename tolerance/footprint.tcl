#!/usr/bin/env tclsh
# Estimated coil footprints of both variants

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tolerance coils.tcl]

# assumed spiral: metal5 trace and gap in um, and the most turns
set width 6.0
set spacing 2.0
set max_turns 5

# coils of each variant, with how many of each the path holds
# A centre-tapped coil is one spiral whose line-to-line inductance is twice its half's value.
set variants {
    2-bit {circuits/clasp_beam_shifter.spice {ls45 2 1 lmid 2 1 ls90 2 1 lp45 1 2 lp90 1 2}}
    3-bit {circuits/clasp_beam_shifter3.spice {l3_s45 2 1 l3_mid45 2 1 l3_mid90 2 1 l3_s90 2 1 l3_p45 1 2 l3_p90 1 2}}
}

set lines {}
foreach {variant setting} $variants {
    lassign $setting circuit coils
    set values [coils::read_values $circuit [lmap {coil count factor} $coils {set coil}]]
    set total 0.0
    lappend lines "$variant variant, square spirals of $width um trace, $spacing um gap, up to $max_turns turns (estimate)"
    foreach {coil count factor} $coils {
        set inductance [expr {[dict get $values $coil] * $factor}]
        lassign [coils::footprint $inductance $width $spacing $max_turns] turns outer
        set area [expr {$count * $outer * $outer}]
        set total [expr {$total + $area}]
        lappend lines [format "  %-9s %2d x %5.2f nH  %4.1f turns  %5.0f um square  %8.0f um2" \
            $coil $count [expr {$inductance * 1e9}] $turns $outer $area]
    }
    lappend lines [format "  all coils %8.0f um2 (estimate)" $total]
}
puts [join $lines \n]
