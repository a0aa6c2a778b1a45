#!/usr/bin/env tclsh
# Imbalance between the differential halves

source [file join [file dirname [file normalize [info script]]] measure.tcl]

measure::main mismatch_post {
    set folder [measure::run_folder $argv]
    set path [file join $folder mismatch.dat]
    set word_bits [dict get [measure::read_parameters [file join $folder run.log] {word_bits}] word_bits]
    if {$word_bits != 2 && $word_bits != 3} {
        measure::fail "word_bits = $word_bits must be 2 or 3"
    }
    set count [expr {1 << int($word_bits)}]
    set table [measure::read_table $path {word out_p_re out_p_im out_n_re out_n_im}]

    # Check there is one row for each word
    set words [dict get $table word]
    if {[llength $words] != $count} {
        measure::fail "$path: [llength $words] rows, expected one for each of the $count words"
    }
    set expected [lmap word [lrepeat $count 0] {expr {[incr index] - 1}}]
    foreach want $expected found [lsort -real $words] {
        if {$found != $want} {
            measure::fail "$path: words [join $words {, }], expected [join [lrange $expected 0 end-1] {, }] and [lindex $expected end] once each"
        }
    }

    # Compare the halves of each word, the n output turned over
    set amplitudes {}
    set phases {}
    foreach word $words a [dict get $table out_p_re] b [dict get $table out_p_im] \
            c [dict get $table out_n_re] d [dict get $table out_n_im] {
        set label "word [format %0*b [expr {int($word_bits)}] [expr {int($word)}]]"
        set power_p [expr {$a * $a + $b * $b}]
        set power_n [expr {$c * $c + $d * $d}]
        if {!($power_p > 0.0) || !($power_n > 0.0)} {
            measure::fail "$label: an output is zero, so the halves can't be compared"
        }
        set amplitude [expr {abs(10.0 * log10($power_p / $power_n))}]

        # The phase of p / n, from the numerator of the quotient
        set phase [expr {atan2($b * $c - $a * $d, $a * $c + $b * $d) * 180.0 / acos(-1)}]
        set phase [expr {abs([measure::wrap [expr {$phase - 180.0}]])}]

        puts stderr [format "mismatch_post: %s, %.6f dB, %.5f deg" $label $amplitude $phase]
        lappend amplitudes $amplitude
        lappend phases $phase
    }

    list \
        amplitude_imbalance_db [measure::worst $amplitudes max] \
        phase_imbalance_deg [measure::worst $phases max]
}
