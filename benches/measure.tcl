# Waveform measurements

namespace eval measure {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable min_cycles 10
    variable min_samples_per_period 10
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE FAIL} $message
}

# Run a post script body and print the figures it returns
#
# Figures are printed only once every one of them is known, so a failure
# never leaves a partial set on stdout. Errors other than measurement
# failures also print their stack, because they point at a script bug.
proc measure::main {script body} {
    if {[catch {uplevel 1 $body} figures options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "MEASURE"} {
            puts stderr [dict get $options -errorinfo]
        }
        puts stderr "$script: FAIL: $figures"
        exit 1
    }
    set lines {}
    foreach {name value} $figures {
        if {![string is double -strict $value] || !(abs($value) <= 1.7976931348623157e308)} {
            puts stderr "$script: FAIL: figure $name is not a finite number ($value)"
            exit 1
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    puts [join $lines \n]
    puts stderr "$script: [expr {[llength $figures] / 2}] figures"
}

# Inputs

proc measure::run_folder {arguments} {
    if {[llength $arguments] > 1} {
        fail "expected at most one argument (the run folder), got [llength $arguments]"
    }
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        fail "no run folder: give it as the argument or set SIGNOFF_DIR"
    }
    if {![file isdirectory $folder]} {
        fail "run folder $folder does not exist"
    }
    return $folder
}

proc measure::is_number {text} {
    variable number
    regexp -- $number $text
}

# Read the named columns of an ngspice wrdata file
#
# The file must be written with wr_singlescale and wr_vecnames. The scale
# (first column) is returned under the key "time" whatever its own name.
proc measure::read_table {path names} {
    if {![file isfile $path]} {
        fail "waveform file $path is missing"
    }
    set channel [open $path r]
    try {
        gets $channel header
        set columns [regexp -all -inline {\S+} $header]
        if {[llength $columns] < 2} {
            fail "$path: no header line of vector names"
        }
        if {[is_number [lindex $columns 0]]} {
            fail "$path: first line holds numbers, not vector names (set wr_vecnames in the deck)"
        }
        set missing {}
        set indices {}
        foreach name $names {
            set index [lsearch -exact $columns $name]
            if {$index < 0} {
                lappend missing $name
            }
            lappend indices $index
        }
        if {[llength $missing]} {
            fail "$path: missing column [join $missing {, }] (found [join $columns {, }])"
        }

        # Read rows with scan, after a character check because scan accepts nan and inf
        set count [llength $columns]
        set format "[string repeat %g $count]%s"
        set variables {}
        for {set index 0} {$index < $count} {incr index} {
            lappend variables value($index)
        }
        set time {}
        foreach name $names {
            set data($name) {}
        }
        set row 1
        set previous -Inf
        while {[gets $channel line] >= 0} {
            incr row
            if {[string trim $line] eq ""} {
                continue
            }
            if {[regexp {[^-+.0-9eE \t\r]} $line]
                    || [scan $line $format {*}$variables extra] != $count} {
                fail "$path line $row: expected $count numbers, found '[string trim $line]'"
            }
            if {$value(0) < $previous} {
                fail "$path line $row: time $value(0) runs backwards from $previous"
            }
            set previous $value(0)
            lappend time $value(0)
            foreach name $names index $indices {
                lappend data($name) $value($index)
            }
        }
    } finally {
        close $channel
    }

    if {[llength $time] < 2} {
        fail "$path: [llength $time] data rows, too few samples"
    }
    set table [dict create time $time]
    foreach name $names {
        dict set table $name $data($name)
    }
    return $table
}

# Read deck parameters printed into run.log as 'name = value'
proc measure::read_parameters {path names} {
    if {![file isfile $path]} {
        fail "log file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set parameters {}
    set missing {}
    foreach name $names {
        set matches [regexp -all -inline -line -- "(?:^|\[^\\w.\])${name}\[ \t\]*=\[ \t\]*(\\S*)" $text]
        if {![llength $matches]} {
            lappend missing $name
            continue
        }
        set value [lindex $matches end]
        if {![is_number $value]} {
            fail "$path: parameter $name has value '$value', not a number"
        }
        dict set parameters $name [expr {double($value)}]
    }
    if {[llength $missing]} {
        fail "$path: missing parameter [join $missing {, }]"
    }
    return $parameters
}

# Crossings

proc measure::rising_crossings {time values {level 0.0}} {
    set crossings {}
    set previous_time {}
    foreach t $time v $values {
        if {$previous_time ne "" && $previous_value < $level && $v >= $level} {
            if {$t == $previous_time} {
                lappend crossings $t
            } else {
                lappend crossings [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $crossings
}

proc measure::falling_crossings {time values {level 0.0}} {
    rising_crossings $time [lmap v $values {expr {-$v}}] [expr {-$level}]
}

proc measure::interpolate {time values t} {
    set index [lsearch -sorted -real -bisect $time $t]
    if {$index < 0 || $t > [lindex $time end]} {
        fail "time $t lies outside the record ([lindex $time 0] to [lindex $time end])"
    }
    if {$index == [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $index]
    set t1 [lindex $time $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}
}

# Phase arithmetic

proc measure::wrap {degrees} {
    set wrapped [expr {fmod($degrees, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# Return the circular mean of a list of angles and the resultant length (0 to 1)
proc measure::resultant {degrees} {
    if {![llength $degrees]} {
        fail "no phases to average"
    }
    set sine 0.0
    set cosine 0.0
    foreach angle $degrees {
        set radians [expr {$angle * acos(-1) / 180.0}]
        set sine [expr {$sine + sin($radians)}]
        set cosine [expr {$cosine + cos($radians)}]
    }
    set length [expr {hypot($sine, $cosine) / [llength $degrees]}]
    if {$length < 1e-9} {
        fail "phases cancel out, so their circular mean is undefined"
    }
    list [wrap [expr {atan2($sine, $cosine) * 180.0 / acos(-1)}]] $length
}

proc measure::circular_mean {degrees} {
    lindex [resultant $degrees] 0
}

proc measure::relative_phases {phases} {
    set first [lindex $phases 0]
    lmap phase $phases {wrap [expr {$phase - $first}]}
}

proc measure::rms_phase_error {phases step} {
    set sum 0.0
    set state 0
    foreach relative [relative_phases $phases] {
        set error [wrap [expr {$relative - $step * $state}]]
        set sum [expr {$sum + $error * $error}]
        incr state
    }
    expr {sqrt($sum / [llength $phases])}
}

# Cycle phases

# Return the input phase of an RF source, from its rising crossings
#
# The crossings must agree to within a few degrees. A spread means f_rf
# does not match the source, and every cycle phase would be meaningless.
proc measure::input_phase {f_rf crossings} {
    if {[llength $crossings] < 2} {
        fail "input has [llength $crossings] rising zero crossings, too few"
    }
    set angles [lmap t $crossings {expr {360.0 * ($f_rf * $t - floor($f_rf * $t))}}]
    lassign [resultant $angles] phase length
    if {$length < 0.999} {
        fail [format "input crossings spread over the period (resultant %.4f), so the input is not a clean sine at f_rf = %g Hz" $length $f_rf]
    }
    return $phase
}

# Return one {time phase} pair per output rising crossing, positive for a lead
proc measure::cycle_phases {f_rf input_crossings output_crossings} {
    if {![llength $output_crossings]} {
        fail "output has no rising zero crossings"
    }
    set reference [input_phase $f_rf $input_crossings]
    lmap t $output_crossings {
        list $t [wrap [expr {$reference - 360.0 * ($f_rf * $t - floor($f_rf * $t))}]]
    }
}

proc measure::cycles_within {cycles start stop} {
    lmap cycle $cycles {
        if {[lindex $cycle 0] < $start || [lindex $cycle 0] >= $stop} {
            continue
        }
        set cycle
    }
}

# Return the circular mean phase of the cycles in [start, stop)
proc measure::window_phase {cycles start stop what} {
    variable min_cycles
    set inside [cycles_within $cycles $start $stop]
    if {[llength $inside] < $min_cycles} {
        fail [format "%s: %d output cycles from %.3f ns to %.3f ns, fewer than %d" \
            $what [llength $inside] [expr {$start * 1e9}] [expr {$stop * 1e9}] $min_cycles]
    }
    circular_mean [lmap cycle $inside {lindex $cycle 1}]
}

# Return the crossing time after the last cycle more than tolerance from target
#
# If no cycle strays, the first crossing is returned. A stray last cycle has
# no crossing after it, so the phase has not settled and this fails.
proc measure::settled_from {cycles target tolerance} {
    if {![llength $cycles]} {
        fail "no output cycles to judge settling"
    }
    set last -1
    set index 0
    foreach cycle $cycles {
        if {abs([wrap [expr {[lindex $cycle 1] - $target}]]) > $tolerance} {
            set last $index
        }
        incr index
    }
    if {$last == [llength $cycles] - 1} {
        lassign [lindex $cycles end] t phase
        fail [format "phase %.2f deg at %.3f ns, the last cycle, is still more than %g deg from %.2f deg" \
            $phase [expr {$t * 1e9}] $tolerance $target]
    }
    lindex $cycles $last+1 0
}

# Wake-up

# Return wake-up figures from the cycle phases of a run that wakes with a 135 deg word
#
# The reference phase is taken over the 50 ns before t_en and must hold within 2 deg for hold_cycles
# clock cycles after it. The final phase is taken from final_start to final_stop, and the phase must
# step 135 +/- 5 deg and settle before final_start.
proc measure::wake_up {cycles f_rf t_en t_clk hold_cycles final_start final_stop} {
    set reference [window_phase $cycles [expr {$t_en - 50e-9}] $t_en "reference window"]
    set final [window_phase $cycles $final_start [expr {$final_stop + 1e-3 / $f_rf}] "final window"]

    # Check the reference holds through the synchroniser
    set hold_end [expr {$t_en + $hold_cycles * $t_clk}]
    set held [cycles_within $cycles $t_en $hold_end]
    if {![llength $held]} {
        fail [format "no output cycles from t_en to %.3f ns, so the reference hold cannot be checked" [expr {$hold_end * 1e9}]]
    }
    foreach cycle $held {
        lassign $cycle t phase
        if {abs([wrap [expr {$phase - $reference}]]) > 2.0} {
            fail [format "phase %.2f deg at %.3f ns leaves the reference %.2f deg by more than 2 deg before %.3f ns (t_en + %g clock cycles)" \
                $phase [expr {$t * 1e9}] $reference [expr {$hold_end * 1e9}] $hold_cycles]
        }
    }

    # Check the phase step
    set step [wrap [expr {$final - $reference}]]
    if {abs($step - 135.0) > 5.0} {
        fail [format "phase step %.2f deg (from %.2f to %.2f deg) is outside 135 +/- 5 deg" $step $reference $final]
    }

    # Time the settling
    set settled [settled_from [cycles_within $cycles $t_en [expr {$final_stop + 1e-3 / $f_rf}]] $final 2.0]
    if {$settled > $final_start} {
        fail [format "phase settles at %.3f ns, inside the final %.0f ns window, so the final phase is not settled" \
            [expr {$settled * 1e9}] [expr {($final_stop - $final_start) * 1e9}]]
    }

    list \
        wake_us [expr {($settled - $t_en) * 1e6}] \
        phase_ref_deg $reference \
        phase_final_deg $final \
        phase_step_deg $step \
        final_hold_ns [expr {($final_stop - $settled) * 1e9}]
}

# Amplitude and power

# Return the amplitude of the f_rf component over whole periods from start
#
# The DFT is the trapezoid rule on the simulator's own time points, with the
# window edges interpolated. The largest time step must be below 1/10 period.
proc measure::dft_amplitude {time values f_rf start stop} {
    variable min_samples_per_period
    set period [expr {1.0 / $f_rf}]
    set periods [expr {int(floor(($stop - $start) * $f_rf + 1e-9))}]
    if {$periods < 1} {
        fail [format "window %.3f ns to %.3f ns is shorter than one RF period" [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    set stop [expr {$start + $periods * $period}]
    if {$start < [lindex $time 0] || $stop > [lindex $time end] + 1e-6 * $period} {
        fail [format "window %.3f ns to %.3f ns lies outside the record (%.3f ns to %.3f ns)" \
            [expr {$start * 1e9}] [expr {$stop * 1e9}] [expr {[lindex $time 0] * 1e9}] [expr {[lindex $time end] * 1e9}]]
    }
    set stop [expr {min($stop, [lindex $time end])}]

    # Collect the window with interpolated edges
    set first [expr {[lsearch -sorted -real -bisect $time $start] + 1}]
    set last [lsearch -sorted -real -bisect $time $stop]
    if {[lindex $time $last] == $stop} {
        incr last -1
    }
    set times [list $start {*}[lrange $time $first $last] $stop]
    set samples [list [interpolate $time $values $start] {*}[lrange $values $first $last] [interpolate $time $values $stop]]

    # Check the sample density
    set widest 0.0
    set previous $start
    foreach t [lrange $times 1 end] {
        set widest [expr {max($widest, $t - $previous)}]
        set previous $t
    }
    if {$widest > $period / $min_samples_per_period} {
        fail [format "too few samples: a time step of %.3f ps from %.3f ns to %.3f ns exceeds 1/%d of the RF period" \
            [expr {$widest * 1e12}] [expr {$start * 1e9}] [expr {$stop * 1e9}] $min_samples_per_period]
    }

    # Integrate v(t) exp(-j w t) by trapezoids
    set omega [expr {2.0 * acos(-1) * $f_rf}]
    set real 0.0
    set imaginary 0.0
    set previous_time {}
    foreach t $times v $samples {
        set c [expr {$v * cos($omega * ($t - $start))}]
        set s [expr {$v * sin($omega * ($t - $start))}]
        if {$previous_time ne ""} {
            set real [expr {$real + 0.5 * ($t - $previous_time) * ($c + $previous_c)}]
            set imaginary [expr {$imaginary + 0.5 * ($t - $previous_time) * ($s + $previous_s)}]
        }
        set previous_time $t
        set previous_c $c
        set previous_s $s
    }
    expr {2.0 * hypot($real, $imaginary) / ($stop - $start)}
}

proc measure::power_dbm {amplitude resistance} {
    if {!($amplitude > 0.0)} {
        fail "output amplitude is $amplitude, so its power has no dBm value"
    }
    expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}
}

# Return the input power where the gain first falls 1 dB below its first value
proc measure::p1db {inputs gains} {
    if {[llength $gains] < 2 || [llength $inputs] != [llength $gains]} {
        fail "P1dB needs at least two power steps, with one gain per step"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    for {set i 1} {$i < [llength $gains]} {incr i} {
        set gain [lindex $gains $i]
        if {$gain <= $target} {
            set below [lindex $inputs $i-1]
            set gain_below [lindex $gains $i-1]
            return [expr {$below + ($target - $gain_below) * ([lindex $inputs $i] - $below) / ($gain - $gain_below)}]
        }
    }
    return -code error -errorcode {MEASURE UNCOMPRESSED} \
        [format "gain stays within 1 dB of its small-signal value %.3f dB up to the last step, %g dBm" \
            [lindex $gains 0] [lindex $inputs end]]
}

proc measure::worst {values {sense min}} {
    if {![llength $values]} {
        fail "no values to pick the worst from"
    }
    if {$sense ni {min max}} {
        fail "worst takes min or max, not $sense"
    }
    tcl::mathfunc::$sense {*}$values
}
