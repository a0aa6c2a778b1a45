#!/usr/bin/env tclsh
# Extracted cores with each well junction counted once

# Magic gives the p-well to deep n-well and deep n-well to substrate junctions as linear capacitors,
# while core_wells or swap_wells at the level above holds the kit's diodes for the same junctions, with their bias
# and corner dependence. This drops Magic's copies and keeps every other capacitor. It also joins the
# fingers of each switch into one device of m fingers with their mean areas and perimeters, because
# one device per finger took the whole-circuit transients near their CPU budget. The same device
# written with nf and summed areas stalled the wake transient at a clock edge.

# Well nets as a core names them (pw1_p, dnw_p), as rf_block does (pw45_1p, dnw45_p), and as the
# swap does (pwa1_p under one dnw, pw180_a1p under dnw180 a level up)
proc well_net {name} {
    regexp {^pw(?:[1-4]_|\d+_[1-4]|[ab][12]_|\d+_[ab][12])[pn]$} $name
}

proc deep_well_net {name} {
    regexp {^dnw\d*(?:_[pn])?$} $name
}

proc substrate_net {name} {
    expr {$name in {0 vss gnd untied_substrate VSUBS vsubs}}
}

# Say whether a capacitor between two nets is a well junction
proc is_junction {first second} {
    foreach {a b} [list $first $second $second $first] {
        if {[deep_well_net $a] && ([well_net $b] || [substrate_net $b])} {
            return 1
        }
    }
    return 0
}

# Read a capacitance with an SI suffix into farads
proc farads {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18}
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnuma]?)f?$} $text -> number suffix]} {
        set suffix [string tolower $suffix]
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "capacitance '$text' can't be read"
}

# Join the parallel fingers of each transistor
#
# Fingers share gate, body, length and the pair of channel nets. Alternate fingers come out with
# drain and source swapped, so their areas and perimeters are swapped back before they are summed.
# mult carries the finger count into the kit's mismatch scaling, as m carries it into the devices.
proc join_fingers {lines} {
    set kept {}
    set groups {}
    set order {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $words 0]] || ![string match *fet* [lindex $words 5]]} {
            lappend kept $line
            continue
        }
        lassign $words name drain gate source body model
        set values {}
        foreach pair [lrange $words 6 end] {
            lassign [split $pair =] key value
            dict set values [string tolower $key] $value
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "$name: no $key on a transistor"
            }
        }
        if {[dict exists $values nf] || [dict exists $values m]} {
            error "$name: already carries nf or m, expected one device per finger"
        }
        set key [list $model $gate $body [dict get $values l] [lsort [list $drain $source]]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name drain $drain source $source \
                w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 nf 0 finger [dict get $values w]]
        }
        set group [dict get $groups $key]
        if {[dict get $values w] != [dict get $group finger]} {
            error "$name: finger width [dict get $values w] differs from [dict get $group finger] of its device"
        }
        set swapped [expr {$drain ne [dict get $group drain]}]
        foreach {own other} {ad as pd ps} {
            set a [dict get $values [expr {$swapped ? $other : $own}]]
            set b [dict get $values [expr {$swapped ? $own : $other}]]
            dict set group $own [expr {[dict get $group $own] + $a}]
            dict set group $other [expr {[dict get $group $other] + $b}]
        }
        dict set group w [expr {[dict get $group w] + [dict get $values w]}]
        dict incr group nf
        dict set groups $key $group
    }

    # Write each joined device where the .ends line is
    set joined {}
    foreach key $order {
        set group [dict get $groups $key]
        lassign $key model gate body length
        set count [dict get $group nf]
        lappend joined [format "%s %s %s %s %s %s w=%s l=%s ad=%.6g as=%.6g pd=%.6g ps=%.6g mult=%d m=%d" \
            [dict get $group name] [dict get $group drain] $gate [dict get $group source] $body $model \
            [dict get $group finger] $length [expr {[dict get $group ad] / $count}] \
            [expr {[dict get $group as] / $count}] [expr {[dict get $group pd] / $count}] \
            [expr {[dict get $group ps] / $count}] $count $count]
    }
    set end [lsearch -regexp $kept {^\.ends}]
    if {$end < 0} {
        error "no .ends line"
    }
    return [list [linsert $kept $end {*}$joined] [llength $order]]
}

# Filter one netlist
proc filter {source target} {
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel

    set kept {}
    set dropped 0.0
    set remaining 0.0
    set count 0
    foreach line $lines {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]} {
            set farads [farads $value]
            if {[is_junction $first $second]} {
                set dropped [expr {$dropped + $farads}]
                incr count
                continue
            }
            set remaining [expr {$remaining + $farads}]
        }
        lappend kept $line
    }
    if {$count == 0} {
        error "$source: no well junction capacitor found, so nothing would be counted once"
    }
    lassign [join_fingers $kept] kept devices

    file mkdir [file dirname $target]
    set channel [open $target w]
    puts $channel "* Generated by layout/own_extraction.tcl from $source: the well junction capacitors"
    puts $channel "* are taken out, because the level above models those junctions with the kit's diodes, and"
    puts $channel "* the fingers of each transistor are joined into one device."
    puts $channel [join $kept \n]
    close $channel
    puts [format "%s: %d well junction capacitors (%.1f fF) dropped, %.1f fF kept, %d transistors" \
        [file tail $target] $count [expr {$dropped * 1e15}] [expr {$remaining * 1e15}] $devices]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: own_extraction.tcl EXTRACTED.spice OUTPUT.spice"
        exit 2
    }
    if {[catch {filter {*}$argv} message]} {
        puts stderr "own_extraction: FAIL: $message"
        exit 1
    }
}
