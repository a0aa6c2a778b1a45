#!/usr/bin/env tclsh
# Routed netlist for the transistor benches

namespace eval netlist {
    variable port_orders {
        sequencer {clk en word_0 word_1 b45 b90 ready vdd vss}
        sequencer3 {clk en word_0 word_1 word_2 b45 b90 b180 ready vdd vss}
    }
    variable supplies {vdd vss}
}

proc netlist::fail {message} {
    return -code error -errorcode {NETLIST FAIL} $message
}

proc netlist::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Join continuation lines and drop comments
proc netlist::statements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $lines]} {
                fail "continuation line '$line' has nothing to continue"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {![string match {\**} $line] && [string trim $line] ne ""} {
            lappend lines $line
        }
    }
    return $lines
}

# Read the pins and MOSFET count of every subcircuit in the kit's cell netlist
proc netlist::read_cells {text} {
    set cells {}
    set current ""
    foreach line [statements $text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            set pins [lsearch -all -inline -not [lrange $words 2 end] *=*]
            dict set cells $current [dict create pins $pins mosfets 0]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [lsearch -regexp $words {^sky130_fd_pr__\w*[np]fet\w*$}] >= 0} {
            dict with cells $current {
                incr mosfets
            }
        }
    }
    if {![dict size $cells]} {
        fail "the cell netlist defines no subcircuit"
    }
    return $cells
}

# Map a CDL net name to a SPICE node: word[0] becomes word_0, VDD becomes vdd
proc netlist::node {name} {
    set name [string map {\\ {}} $name]
    regsub {\[([0-9]+)\]$} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {[regexp {^[0-9]} $name]} {
        set name n$name
    }
    string tolower $name
}

# Convert the top subcircuit of a CDL netlist
#
# Instances whose every pin is on a supply (tap, fill and decap cells) are
# left out, because they carry no logic and the benches feed vdd from a stiff
# source. Their number is returned with the MOSFET counts.
proc netlist::convert {cdl_text cells top} {
    variable port_orders
    variable supplies
    if {![dict exists $port_orders $top]} {
        fail "no port order for $top, expected one of: [dict keys $port_orders]"
    }
    set ports [dict get $port_orders $top]
    set header {}
    set instances {}
    set inside 0
    foreach line [statements $cdl_text] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $top} {
            set header [lrange $words 2 end]
            set inside 1
        } elseif {$keyword eq ".ends" && $inside} {
            set inside 0
        } elseif {$inside} {
            if {![string match {[Xx]*} $keyword]} {
                fail "line '$line' in $top is not a cell instance"
            }
            lappend instances $words
        }
    }
    if {![llength $header]} {
        fail "no subcircuit $top in the routed netlist"
    }
    if {$inside} {
        fail "subcircuit $top has no .ends"
    }

    # Check the ports, which are written in the benches' order
    set names {}
    foreach port $header {
        dict set names [node $port] $port
    }
    if {[lsort [dict keys $names]] ne [lsort $ports] || [dict size $names] != [llength $header]} {
        fail "ports of $top are '$header', not the nodes '$ports'"
    }

    # Rename the nets of each instance, which are already in kit pin order
    set owners {}
    set labels {}
    set kept {}
    set dropped 0
    set mosfets 0
    set dropped_mosfets 0
    foreach words $instances {
        set instance [lindex $words 0]
        set master [lindex $words end]
        set nets [lrange $words 1 end-1]
        if {![dict exists $cells $master]} {
            fail "cell $master of $instance is not in the kit's cell netlist"
        }
        set pins [dict get $cells $master pins]
        if {[llength $pins] != [llength $nets]} {
            fail "$instance connects [llength $nets] nets to the [llength $pins] pins of $master"
        }
        set nodes {}
        foreach net $nets {
            set node [node $net]
            if {[dict exists $owners $node] && [dict get $owners $node] ne $net} {
                fail "nets '[dict get $owners $node]' and '$net' would both become node $node"
            }
            dict set owners $node $net
            lappend nodes $node
        }
        set count [dict get $cells $master mosfets]
        set signals 0
        foreach node $nodes {
            if {$node ni $supplies} {
                incr signals
            }
        }
        if {$signals == 0} {
            incr dropped
            incr dropped_mosfets $count
            continue
        }
        set name X[node [string range $instance 1 end]]
        if {[dict exists $labels $name]} {
            fail "instances [dict get $labels $name] and $instance would both become $name"
        }
        dict set labels $name $instance
        lappend kept "$name [join $nodes] $master"
        incr mosfets $count
    }
    if {![llength $kept]} {
        fail "subcircuit $top holds no logic cell"
    }

    set text ".subckt $top [join $ports]\n[join $kept \n]\n.ends $top\n"
    list $text [dict create cells [llength $kept] mosfets $mosfets \
        dropped $dropped dropped_mosfets $dropped_mosfets]
}

# Write the bench netlist from the routed CDL and the kit's cell netlist
proc netlist::write {cdl_path cell_path spice_path {top sequencer}} {
    set cells [read_cells [read_text $cell_path]]
    lassign [convert [read_text $cdl_path] $cells $top] text counts
    set handle [open $spice_path w]
    puts $handle "* $top, routed, from [file tail $cdl_path]"
    puts $handle "* kit cells are not defined here and must be supplied by the caller"
    puts $handle ""
    puts -nonewline $handle $text
    close $handle
    return $counts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: netlist.tcl ROUTED.cdl CELLS.spice OUTPUT.spice ?TOP?"
        exit 2
    }
    if {[catch {netlist::write {*}$argv} counts]} {
        puts stderr "netlist: FAIL: $counts"
        exit 1
    }
    puts "netlist: [dict get $counts cells] cells, [dict get $counts mosfets] MOSFETs,\
        [dict get $counts dropped] supply-only cells left out"
}
