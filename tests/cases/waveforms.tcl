# Synthetic ngspice output for the measurement tests

namespace eval waveforms {
    variable base [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_tests_[pid]]
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable pi [expr {acos(-1)}]
}

# Make an empty scratch folder for one test
proc waveforms::folder {name} {
    variable base
    set path [file join $base $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc waveforms::cleanup {} {
    variable base
    file delete -force $base
}

# Return time points with uneven steps between 0.5 and 1.5 times step
#
# The golden-ratio sequence gives a repeatable jitter. Breakpoints are merged
# in, as ngspice lands on source corners.
proc waveforms::times {stop step {breakpoints {}}} {
    set times {}
    set t 0.0
    set k 0
    while {$t < $stop} {
        lappend times $t
        set jitter [expr {fmod(0.6180339887 * [incr k], 1.0)}]
        set t [expr {$t + $step * (0.5 + $jitter)}]
    }
    lappend times $stop {*}$breakpoints
    lsort -real -unique $times
}

# Write rows in the wrdata layout (header of names, then e-notation columns)
proc waveforms::write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-15s" $name}] ""]
    foreach row $rows {
        puts $channel [join [lmap value $row {format " %.8e" $value}] " "]
    }
    close $channel
}

# Write a run.log with the parameters among the usual ngspice chatter
proc waveforms::write_log {path parameters} {
    set channel [open $path w]
    puts $channel "\nNote: No compatibility mode selected!\n\nCircuit: synthetic bench\n"
    puts $channel "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"
    foreach {name value} $parameters {
        puts $channel [format "  %s = %.9e" $name $value]
    }
    puts $channel "No. of Data Rows : 12345\nNote: Simulation executed from .control section"
    close $channel
}

proc waveforms::sine {t frequency degrees {amplitude 1.0}} {
    variable pi
    expr {$amplitude * sin(2.0 * $pi * $frequency * $t + $degrees * $pi / 180.0)}
}

# Return a phase that moves exponentially from one value to another at t0
proc waveforms::approach {t t0 from to tau} {
    if {$t < $t0} {
        return $from
    }
    expr {$to + ($from - $to) * exp(-($t - $t0) / $tau)}
}

# Return a piecewise-linear pulse with 200 ps edges
proc waveforms::pulse {t rise fall high} {
    set edge 200e-12
    if {$t <= $rise || $t >= $fall + $edge} {
        return 0.0
    }
    if {$t < $rise + $edge} {
        return [expr {$high * ($t - $rise) / $edge}]
    }
    if {$t <= $fall} {
        return $high
    }
    expr {$high * (1.0 - ($t - $fall) / $edge)}
}

# Run a post script and return its exit status, stdout and stderr
proc waveforms::run {script args} {
    variable base
    variable root
    file mkdir $base
    set errors [file join $base stderr.txt]
    set channel [open |[list [info nameofexecutable] [file join $root benches $script] {*}$args 2> $errors] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set channel [open $errors r]
    set messages [read $channel]
    close $channel
    dict create status $status stdout $output stderr $messages
}

# Parse 'name = number' lines, failing on any other line
proc waveforms::figures {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Return the error message of a script, or of its success
proc waveforms::failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error, returned '$message'"
}
