#!/usr/bin/env tclsh
# Loss, match and phase error of every word

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval sparam {
    variable columns {s21_re s21_im s11_re s11_im s22_re s22_im}
}

# Read the band printed by the deck as n_points, f_start and f_stop
proc sparam::read_band {folder} {
    set band [measure::read_parameters [file join $folder run.log] {n_points f_start f_stop}]
    dict with band {}
    if {$n_points != round($n_points) || $n_points < 2} {
        measure::fail "n_points = $n_points must be a whole number of at least 2"
    }
    if {!($f_start > 0.0) || !($f_stop > $f_start)} {
        measure::fail "band from f_start = $f_start Hz to f_stop = $f_stop Hz is empty"
    }
    dict set band n_points [expr {int(round($n_points))}]
    return $band
}

# Read one state's S21, S11 and S22 as {re im} pairs, checked against the band
proc sparam::read_state {path band} {
    variable columns
    dict with band {}
    set table [measure::read_table $path $columns]
    set frequencies [dict get $table time]
    if {[llength $frequencies] != $n_points} {
        measure::fail "$path: [llength $frequencies] frequencies, expected n_points = $n_points"
    }

    # Check every point against the linear sweep
    set spacing [expr {($f_stop - $f_start) / ($n_points - 1)}]
    set index 0
    foreach frequency $frequencies {
        set expected [expr {$f_start + $index * $spacing}]
        if {abs($frequency - $expected) > 1e-6 * $spacing} {
            measure::fail "$path: frequency $frequency Hz at point $index, expected $expected Hz"
        }
        incr index
    }

    set state [dict create frequency $frequencies]
    foreach name {s21 s11 s22} {
        dict set state $name [lmap re [dict get $table ${name}_re] im [dict get $table ${name}_im] {list $re $im}]
    }
    return $state
}

# Read the word width printed by the deck and list its words, 00 to 11 or 000 to 111
proc sparam::read_words {folder} {
    set word_bits [dict get [measure::read_parameters [file join $folder run.log] {word_bits}] word_bits]
    if {$word_bits != 2 && $word_bits != 3} {
        measure::fail "word_bits = $word_bits must be 2 or 3"
    }
    set word_bits [expr {int($word_bits)}]
    set words {}
    for {set word 0} {$word < (1 << $word_bits)} {incr word} {
        lappend words [format %0${word_bits}b $word]
    }
    return $words
}

# Return -20 log10 |S| of an {re im} pair
proc sparam::loss_db {value what} {
    lassign $value re im
    set magnitude [expr {hypot($re, $im)}]
    if {!($magnitude > 0.0)} {
        measure::fail "$what is zero, so it has no value in dB"
    }
    expr {-20.0 * log10($magnitude)}
}

# Return the phase of an {re im} pair in degrees
proc sparam::phase_deg {value what} {
    lassign $value re im
    if {$re == 0.0 && $im == 0.0} {
        measure::fail "$what is zero, so it has no phase"
    }
    expr {atan2($im, $re) * 180.0 / acos(-1)}
}

# Return the loss of every point of one parameter of a state
proc sparam::losses {state name what} {
    lmap value [dict get $state $name] frequency [dict get $state frequency] {
        loss_db $value [format "%s %s at %.4f GHz" $what [string toupper $name] [expr {$frequency / 1e9}]]
    }
}

proc sparam::phases {state name what} {
    lmap value [dict get $state $name] frequency [dict get $state frequency] {
        phase_deg $value [format "%s %s at %.4f GHz" $what [string toupper $name] [expr {$frequency / 1e9}]]
    }
}

proc sparam::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Run as the post script only, so that unit_post.tcl can source the procedures
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

measure::main sparam_post {
    set folder [measure::run_folder $argv]
    set band [sparam::read_band $folder]
    set words [sparam::read_words $folder]
    foreach word $words {
        set state($word) [sparam::read_state [file join $folder sparam_$word.dat] $band]
    }
    puts stderr "sparam_post: [llength $words] words of [dict get $band n_points] frequencies from $folder"

    # Take the loss of each word and the match of both ports
    set figures {}
    set worst_losses {}
    set returns {}
    foreach word $words {
        set loss [measure::worst [sparam::losses $state($word) s21 "word $word"] max]
        lappend figures il_${word}_db $loss
        lappend worst_losses $loss
        foreach port {s11 s22} {
            lappend returns {*}[sparam::losses $state($word) $port "word $word"]
        }
    }

    # Take each word's phase error against word 00 at every frequency
    foreach word $words {
        set phases($word) [sparam::phases $state($word) s21 "word $word"]
    }
    set rms_errors {}
    foreach word [lrange $words 1 end] {
        set relative($word) {}
    }
    for {set index 0} {$index < [dict get $band n_points]} {incr index} {
        set point [lmap word $words {lindex $phases($word) $index}]
        lappend rms_errors [measure::rms_phase_error $point 45.0]
        set step 0.0
        foreach word [lrange $words 1 end] phase [lrange $point 1 end] {
            set step [expr {$step + 45.0}]
            lappend relative($word) [expr {$step + [measure::wrap [expr {$phase - [lindex $point 0] - $step}]]}]
        }
    }
    foreach word [lrange $words 1 end] {
        lappend figures rel_${word}_deg [sparam::mean $relative($word)]
    }

    lappend figures \
        il_max_db [measure::worst $worst_losses max] \
        rms_phase_error_deg [measure::worst $rms_errors max] \
        rl_min_db [measure::worst $returns min]
}
