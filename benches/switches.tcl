# Switch device voltages

namespace eval switches {
    # the kit's documented range for nfet_01v8 (VGS and VDS to 1.95 V, VBS from -1.95 V to +0.3 V)
    variable limit_v 1.95
    variable forward_limit_v 0.3

    # largest of each voltage over a window
    # vds of every device; vgs_off and vgd_off of off devices; reverse and forward of each p-well
    # against drain and source; well_reverse and well_forward of each p-well against its deep n-well;
    # gate_on, the larger of |vgs| and |vgd| of on devices, for the record
    variable quantities {vds vgs_off vgd_off reverse forward well_reverse well_forward gate_on}

    # judged against limit_v, and against forward_limit_v
    variable judged {vds vgs_off vgd_off reverse}
    variable judged_forward {forward well_forward}
}

# Return the switch devices that the deck lists in its log, as {name drain source gate body well}
proc switches::devices {log} {
    if {![file isfile $log]} {
        measure::fail "log file $log is missing"
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel

    set devices {}
    set names {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "switch"} {
            continue
        }
        if {[llength $words] != 7} {
            measure::fail "$log: switch line '[string trim $line]' must give a name and five nets"
        }
        set device [lrange $words 1 end]
        if {[lindex $device 0] in $names} {
            measure::fail "$log: switch [lindex $device 0] is listed twice"
        }
        lappend names [lindex $device 0]
        lappend devices $device
    }
    if {![llength $devices]} {
        measure::fail "$log: no switch lines, so no device voltage can be read"
    }
    return $devices
}

# Return the columns that the devices need, the supply first
proc switches::nodes {devices} {
    set nodes {vdd}
    foreach device $devices {
        foreach node [lrange $device 1 end] {
            if {$node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# Return the index range of the samples in [start, stop]
proc switches::span {time start stop} {
    set first [expr {[lsearch -sorted -real -bisect $time $start] + 1}]
    if {$first > 0 && [lindex $time $first-1] == $start} {
        incr first -1
    }
    set last [lsearch -sorted -real -bisect $time $stop]
    if {$first < 0 || $last - $first < 1} {
        measure::fail [format "%d samples from %.3f ns to %.3f ns, too few to read a peak" \
            [expr {max(0, $last - $first + 1)}] [expr {$start * 1e9}] [expr {$stop * 1e9}]]
    }
    list $first $last
}

# Return the largest of every quantity over [start, stop], as a dict of {value device}
#
# A device counts as on when its gate sits more than half the supply above its channel, on average
# over the window. An off device whose gate is bootstrapped by the RF still averages near 0 V. With
# partial set, a window with no off or no on device leaves out the quantities of its gates.
proc switches::window {table devices start stop {partial 0}} {
    variable quantities
    lassign [span [dict get $table time] $start $stop] first last
    set count [expr {$last - $first + 1}]
    set supply [lrange [dict get $table vdd] $first $last]
    set half [expr {0.5 * [tcl::mathop::+ {*}$supply] / $count}]

    foreach quantity $quantities {
        set worst($quantity) {}
    }
    foreach device $devices {
        lassign $device name drain source gate body well
        set d [lrange [dict get $table $drain] $first $last]
        set s [lrange [dict get $table $source] $first $last]
        set g [lrange [dict get $table $gate] $first $last]
        set b [lrange [dict get $table $body] $first $last]
        set w [lrange [dict get $table $well] $first $last]

        # Classify by the mean gate-to-channel voltage
        set sum 0.0
        foreach vd $d vs $s vg $g {
            set sum [expr {$sum + $vg - 0.5 * ($vd + $vs)}]
        }
        set on [expr {$sum / $count > $half}]

        # Take the peaks of the device
        set peak(vds) 0.0
        set peak(vgs) 0.0
        set peak(vgd) 0.0
        set peak(reverse) -Inf
        set peak(forward) -Inf
        set peak(well_reverse) -Inf
        set peak(well_forward) -Inf
        foreach vd $d vs $s vg $g vb $b vw $w {
            set peak(vds) [expr {max($peak(vds), abs($vd - $vs))}]
            set peak(vgs) [expr {max($peak(vgs), abs($vg - $vs))}]
            set peak(vgd) [expr {max($peak(vgd), abs($vg - $vd))}]
            set peak(reverse) [expr {max($peak(reverse), $vd - $vb, $vs - $vb)}]
            set peak(forward) [expr {max($peak(forward), $vb - $vd, $vb - $vs)}]
            set peak(well_reverse) [expr {max($peak(well_reverse), $vw - $vb)}]
            set peak(well_forward) [expr {max($peak(well_forward), $vb - $vw)}]
        }
        set values [list vds $peak(vds) reverse $peak(reverse) forward $peak(forward) \
            well_reverse $peak(well_reverse) well_forward $peak(well_forward)]
        if {$on} {
            lappend values gate_on [expr {max($peak(vgs), $peak(vgd))}]
        } else {
            lappend values vgs_off $peak(vgs) vgd_off $peak(vgd)
        }

        # Keep the worst device of each quantity
        foreach {quantity value} $values {
            if {![llength $worst($quantity)] || $value > [lindex $worst($quantity) 0]} {
                set worst($quantity) [list $value $name]
            }
        }
    }

    # A window with no off or no on device has nothing to give for its gates, which is a failure
    set result {}
    foreach quantity $quantities {
        if {![llength $worst($quantity)] && $partial} {
            continue
        }
        if {![llength $worst($quantity)]} {
            set state [expr {$quantity eq "gate_on" ? "on" : "off"}]
            measure::fail [format "no switch is %s from %.3f ns to %.3f ns, so %s can't be read" \
                $state [expr {$start * 1e9}] [expr {$stop * 1e9}] $quantity]
        }
        dict set result $quantity $worst($quantity)
    }
    return $result
}

# Return the largest judged voltage and forward voltage of a window's result, each as {value quantity device}
proc switches::judged {result} {
    variable judged
    variable judged_forward
    set worst {}
    foreach group [list $judged $judged_forward] {
        set best {}
        foreach quantity $group {
            lassign [dict get $result $quantity] value device
            if {![llength $best] || $value > [lindex $best 0]} {
                set best [list $value $quantity $device]
            }
        }
        lappend worst $best
    }
    return $worst
}

# Return the input at which values rise to a limit, interpolated in dB between inputs
#
# values are the worst over the states at each input, in rising input order. The result is {} when
# no value reaches the limit; an input whose value is already past it returns that input.
proc switches::crossing {inputs values limit} {
    set previous_input {}
    foreach input $inputs value $values {
        if {$value >= $limit} {
            if {$previous_input eq ""} {
                return $input
            }
            if {$previous_value > 0 && $limit > 0} {
                set fraction [expr {log($limit / $previous_value) / log($value / $previous_value)}]
            } else {
                set fraction [expr {($limit - $previous_value) / ($value - $previous_value)}]
            }
            return [expr {$previous_input + $fraction * ($input - $previous_input)}]
        }
        set previous_input $input
        set previous_value $value
    }
    return {}
}
