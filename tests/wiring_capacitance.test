# RF wiring capacitance outside the cores

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout wiring_capacitance.tcl]
source [file join $here cases waveforms.tcl]
set folder [waveforms::folder wiring_capacitance]

proc write {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Write both cores with 10 fF on every RF port, and a macro with the given extra on each
proc cores {{body45 ""}} {
    set core_folder [file join $::folder cores]
    file mkdir $core_folder
    foreach cell {hplp45 hplp90} {
        set lines [list "* $cell" ".subckt $cell xin_p xin_n xout_p xout_n y_p y_n vss"]
        set k 0
        foreach port {xin_p xin_n xout_p xout_n y_p y_n} {
            lappend lines "C[incr k] $port vss 10f"
        }
        if {$cell eq "hplp45"} {lappend lines {*}$body45}
        lappend lines ".ends $cell"
        set channel [open [file join $core_folder $cell.spice] w]
        puts $channel [join $lines \n]
        close $channel
    }
    return $core_folder
}

proc macro {name extra {drop {}}} {
    set lines [list "* clasp_macro" ".subckt clasp_macro x1_p vss"]
    set k 0
    foreach node [dict keys $::rf_nodes] {
        if {$node in $drop} continue
        lappend lines "C[incr k] $node vss 10f"
        if {[dict exists $extra $node]} {
            lappend lines "C[incr k] $node vss [dict get $extra $node]"
        }
    }
    lappend lines ".ends clasp_macro"
    write $name.spice [join $lines \n]
}

proc figure {result node} {
    dict get [lindex $result 0] wiring_${node}_ff
}

test known_answer {3 fF of wire on x1_p and 12 fF on y90_n, nothing elsewhere} -body {
    set result [wiring [macro known {x1_p 3f y90_n 1.2e-14}] [cores]]
    list [format %.3f [figure $result x1_p]] [format %.3f [figure $result y90_n]] \
        [format %.3f [figure $result x3_n]] [lindex $result 1 0] [format %.3f [lindex $result 1 1]]
} -result {3.000 12.000 0.000 y90_n 12.000}

test coupling_counts_on_both_nets {a capacitor between two RF nodes adds to each} -body {
    set path [macro coupled {}]
    set channel [open $path a]
    puts $channel "Cx x2_p x2_n 4e-15"
    close $channel
    set result [wiring $path [cores]]
    list [format %.3f [figure $result x2_p]] [format %.3f [figure $result x2_n]]
} -result {4.000 4.000}

test worst_in_either_order {the largest is picked whichever node comes first} -body {
    set first [lindex [wiring [macro early {x1_p 9f x4_n 5f}] [cores]] 1]
    set second [lindex [wiring [macro late {x1_p 5f x4_n 9f}] [cores]] 1]
    list [lindex $first 0] [lindex $second 0]
} -result {x1_p x4_n}

test core_share_is_taken_out {a core with 6 fF more on xin_p leaves 2 fF of an 8 fF extra} -body {
    set result [wiring [macro shared {x1_p 8f}] [cores {"C9 xin_p vss 6f"}]]
    format %.3f [figure $result x1_p]
} -result {2.000}

test wrong_port_fails {a macro node with less than its core port alone is refused} -body {
    set status [catch {wiring [macro short {}] [cores {"C9 xin_p vss 6f"}]} message]
    list $status [string match "*x1_p has 6.00 fF less*" $message]
} -result {1 1}

test missing_node_fails {a macro without y45_p is refused} -body {
    set status [catch {wiring [macro partial {} {y45_p}] [cores]} message]
    list $status [string match "*no capacitance on y45_p*" $message]
} -result {1 1}

test missing_core_fails {a core folder without hplp90 is refused} -body {
    set core_folder [cores]
    file delete [file join $core_folder hplp90.spice]
    set status [catch {wiring [macro alone {}] $core_folder} message]
    list $status [string match "*hplp90.spice is missing*" $message]
} -result {1 1}

test garbled_value_fails {a capacitor value that is no number is refused} -body {
    set path [macro garbled {}]
    set channel [open $path a]
    puts $channel "Cbad x1_p vss lots"
    close $channel
    set status [catch {wiring $path [cores]} message]
    list $status [string match "*Cbad*can't be read*" $message]
} -result {1 1}

test no_capacitors_fails {a netlist with no capacitor lines is refused} -body {
    set status [catch {wiring [write empty.spice "* empty\n.subckt clasp_macro x1_p\n.ends"] [cores]} message]
    list $status [string match "*no capacitor lines*" $message]
} -result {1 1}

# Write the swap alone with 10 fF on each of its RF ports, beside both cores
proc swap {core_folder} {
    set lines [list "* cross180" ".subckt cross180 c1_p c1_n c2_p c2_n vss"]
    set k 0
    foreach port {c1_p c1_n c2_p c2_n} {
        lappend lines "C[incr k] $port vss 10f"
    }
    lappend lines ".ends cross180"
    set channel [open [file join $core_folder cross180.spice] w]
    puts $channel [join $lines \n]
    close $channel
    return $core_folder
}

proc macro3 {name extra} {
    set lines [list "* clasp_macro3" ".subckt clasp_macro3 x1_p vss"]
    set k 0
    foreach node [dict keys $::rf_nodes3] {
        lappend lines "C[incr k] $node vss 10f"
        if {[dict exists $extra $node]} {
            lappend lines "C[incr k] $node vss [dict get $extra $node]"
        }
    }
    lappend lines ".ends clasp_macro3"
    write $name.spice [join $lines \n]
}

test swap_nodes_known_answer {7 fF of wire on c2_n of the 3-bit macro, less the swap's own 10 fF} -body {
    set result [wiring [macro3 known3 {c2_n 7f x4_p 2f}] [swap [cores]] $rf_nodes3]
    list [format %.3f [figure $result c2_n]] [format %.3f [figure $result c1_p]] \
        [format %.3f [figure $result x4_p]] [lindex $result 1 0]
} -result {7.000 0.000 2.000 c2_n}

test swap_worst_in_either_order {the largest of c1_p and x1_n is picked whichever is larger} -body {
    set first [lindex [wiring [macro3 swap_first {c1_p 9f x1_n 4f}] [swap [cores]] $rf_nodes3] 1]
    set second [lindex [wiring [macro3 swap_second {c1_p 4f x1_n 9f}] [swap [cores]] $rf_nodes3] 1]
    list [lindex $first 0] [lindex $second 0]
} -result {c1_p x1_n}

test missing_swap_fails {a core folder without cross180 is refused for the 3-bit macro} -body {
    set core_folder [swap [cores]]
    file delete [file join $core_folder cross180.spice]
    set status [catch {wiring [macro3 noswap {}] $core_folder $rf_nodes3} message]
    list $status [string match "*cross180.spice is missing*" $message]
} -result {1 1}

test two_bit_map_has_no_swap {the 2-bit map leaves the swap's pins out} -body {
    list [dict exists $rf_nodes c1_p] [dict size $rf_nodes] [dict size $rf_nodes3]
} -result {0 12 16}

waveforms::cleanup
cleanupTests
