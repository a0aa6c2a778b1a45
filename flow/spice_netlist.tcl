#!/usr/bin/env tclsh
# Gate-level netlist to SPICE subcircuit of kit cells

package require Tcl 8.6
package require cmdline

set root [file normalize [file join [file dirname [info script]] ..]]
set options {
    {in.arg  build/sequencer/sequencer.v     "gate-level Verilog netlist"}
    {out.arg build/sequencer/sequencer.spice "SPICE netlist to write"}
    {top.arg sequencer                       "module to convert"}
}
set usage "?options?"
try {
    array set params [cmdline::getoptions argv $options $usage]
} trap {CMDLINE USAGE} {message} {
    puts stderr $message
    exit 1
}

proc fail {message} {
    puts stderr "spice_netlist: $message"
    exit 1
}

proc resolve {path} {
    global root
    if {[file pathtype $path] eq "relative"} {
        return [file join $root $path]
    }
    return $path
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set cell_spice [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set verilog_path [resolve $params(in)]
set spice_path [resolve $params(out)]

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read pin order and device count of every kit cell
proc read_cells {path} {
    set cells [dict create]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set current [lindex $words 1]
            set pins {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend pins $word
            }
            dict set cells $current [dict create pins $pins mosfets 0]
        } elseif {$keyword eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [regexp -nocase {^[xm]} $keyword]} {
            foreach word [lrange $words 1 end] {
                if {[regexp {^sky130_fd_pr__\w*[np]fet\w*$} $word]} {
                    dict with cells $current {
                        incr mosfets
                    }
                    break
                }
            }
        }
    }
    return $cells
}

# Split Verilog text into tokens, keeping escaped identifiers whole
proc tokenize {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|\S}
    return [regexp -all -inline $pattern $text]
}

# Parser state
set tokens {}
set position 0

proc peek {} {
    global tokens position
    return [lindex $tokens $position]
}

proc next_token {} {
    global tokens position
    if {$position >= [llength $tokens]} {
        fail "unexpected end of $::verilog_path"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc expect {wanted} {
    set token [next_token]
    if {$token ne $wanted} {
        fail "expected '$wanted' but found '$token' in $::verilog_path"
    }
}

proc identifier {} {
    set token [next_token]
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_]} $token]} {
        fail "expected a name but found '$token' in $::verilog_path"
    }
    return $token
}

# Parse an optional [msb:lsb] range into a list of bit indices, or {} for a scalar
proc optional_range {} {
    if {[peek] ne "\["} {
        return {}
    }
    expect "\["
    set msb [next_token]
    expect :
    set lsb [next_token]
    expect "\]"
    if {![string is integer -strict $msb] || ![string is integer -strict $lsb]} {
        fail "unsupported range \[$msb:$lsb\] in $::verilog_path"
    }
    set bits {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set bit $msb} {$bit != $lsb + $step} {incr bit $step} {
        lappend bits $bit
    }
    return $bits
}

# Parse one single-bit net reference, such as a, a[3] or \a[3]
proc net_reference {context} {
    set token [peek]
    if {[regexp {^[0-9]} $token]} {
        fail "$context is tied to the constant $token, which needs a tie cell"
    }
    if {$token eq "\{"} {
        fail "$context is connected to a concatenation, which is not supported"
    }
    if {$token eq ")"} {
        return ""
    }
    set name [identifier]
    if {[peek] eq "\["} {
        expect "\["
        set bit [next_token]
        if {[peek] eq ":"} {
            fail "$context is connected to a bus slice, which is not supported"
        }
        expect "\]"
        return [list $name $bit]
    }
    return [list $name]
}

proc parse_module {top} {
    global position tokens
    set module [dict create ports {} widths {} instances {}]
    while {[peek] ne "module"} {
        if {$position >= [llength $tokens]} {
            fail "no module $top in $::verilog_path"
        }
        incr position
    }
    expect module
    set name [identifier]
    if {$name ne $top} {
        fail "found module $name where $top was expected"
    }
    set header_ports {}
    if {[peek] eq "("} {
        expect (
        while {[peek] ne ")"} {
            lappend header_ports [identifier]
            if {[peek] eq ","} {
                expect ,
            }
        }
        expect )
    }
    expect {;}

    while {1} {
        set token [peek]
        switch -- $token {
            endmodule {
                next_token
                break
            }
            module {
                fail "more than one module in $::verilog_path"
            }
            input - output - inout - wire {
                next_token
                set bits [optional_range]
                while {1} {
                    set net [identifier]
                    if {$token ne "wire"} {
                        dict set module widths $net $bits
                    }
                    if {[peek] ne ","} {
                        break
                    }
                    expect ,
                }
                expect {;}
            }
            assign {
                fail "assign statements are not supported, so buffer them in synthesis"
            }
            default {
                set cell [identifier]
                set instance [identifier]
                expect (
                set pins [dict create]
                while {[peek] ne ")"} {
                    expect .
                    set pin [identifier]
                    expect (
                    set net [net_reference "pin $pin of $instance ($cell)"]
                    expect )
                    if {[llength $net] > 0} {
                        dict set pins $pin $net
                    }
                    if {[peek] eq ","} {
                        expect ,
                    }
                }
                expect )
                expect {;}
                dict lappend module instances [list $instance $cell $pins]
            }
        }
    }

    foreach port $header_ports {
        if {![dict exists $module widths $port]} {
            fail "port $port of $top has no direction"
        }
    }
    dict set module ports $header_ports
    return $module
}

# Map a Verilog bit to a legal SPICE node name
proc node_name {net} {
    set name [regsub {\[([0-9]+)\]$} [lindex $net 0] {_\1}]
    if {[llength $net] == 2} {
        append name _[lindex $net 1]
    }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    if {[regexp {^[0-9]} $name]} {
        set name n$name
    }
    return [string tolower $name]
}

set cells [read_cells $cell_spice]
set tokens [tokenize [read_text $verilog_path]]
set module [parse_module $params(top)]

# Fix the supply nodes
set supplies {VPWR vdd VPB vdd VGND vss VNB vss}

# Name every net once and catch collisions
set node_of [dict create]
set net_of [dict create vdd supply vss supply]
proc claim {net} {
    global node_of net_of
    if {[dict exists $node_of $net]} {
        return [dict get $node_of $net]
    }
    set node [node_name $net]
    if {[dict exists $net_of $node]} {
        fail "net '[join $net {[}]' and net '[join [dict get $net_of $node] {[}]' would both become node $node"
    }
    dict set node_of $net $node
    dict set net_of $node $net
    return $node
}

set port_nodes {}
foreach port [dict get $module ports] {
    set bits [dict get $module widths $port]
    if {[llength $bits] == 0} {
        lappend port_nodes [claim [list $port]]
    } else {
        foreach bit [lsort -integer $bits] {
            lappend port_nodes [claim [list $port $bit]]
        }
    }
}

# Build one line per instance in kit pin order
set lines {}
set mosfet_total 0
set cell_counts [dict create]
set registers 0
set latches 0
foreach entry [dict get $module instances] {
    lassign $entry instance cell pins
    if {![dict exists $cells $cell]} {
        fail "cell $cell of instance $instance is not in $cell_spice"
    }
    set nodes {}
    set used {}
    foreach pin [dict get $cells $cell pins] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $pins $pin]} {
            lappend nodes [claim [dict get $pins $pin]]
            lappend used $pin
        } else {
            fail "pin $pin of instance $instance ($cell) is unconnected"
        }
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $used} {
            fail "instance $instance connects pin $pin, which $cell does not have"
        }
    }
    set instance_node [node_name [list $instance]]
    lappend lines "X$instance_node [join $nodes] $cell"

    incr mosfet_total [dict get $cells $cell mosfets]
    dict incr cell_counts $cell
    set kind [regsub {^sky130_fd_sc_hd__} $cell {}]
    if {[regexp {^s?e?df} $kind]} {
        incr registers
    } elseif {[regexp {^s?dl} $kind]} {
        incr latches
    }
}

# Write the subcircuit
file mkdir [file dirname $spice_path]
set handle [open $spice_path w]
puts $handle "* $params(top), generated from [file tail $verilog_path] by flow/spice_netlist.tcl"
puts $handle "* kit cells are not defined here and must be supplied by the caller"
puts $handle ""
puts $handle ".subckt $params(top) [join $port_nodes] vdd vss"
foreach line $lines {
    puts $handle $line
}
puts $handle ".ends $params(top)"
close $handle

# Report
set instance_count [llength $lines]
puts "spice_netlist: wrote $spice_path"
puts [format "  %-34s %5d" cells $instance_count]
puts [format "  %-34s %5d" "flip-flops" $registers]
puts [format "  %-34s %5d" "latches and clock gates" $latches]
puts [format "  %-34s %5d" MOSFETs $mosfet_total]
foreach cell [lsort [dict keys $cell_counts]] {
    puts [format "    %-32s %5d" $cell [dict get $cell_counts $cell]]
}
