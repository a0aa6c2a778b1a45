# Capacitors of the extracted sequencer to ground

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout grounded_coupling.tcl]
source [file join $here cases waveforms.tcl]
set folder [waveforms::folder grounded_coupling]

# Write a small extracted block
proc netlist {name body {ports "a b vdd vss"}} {
    set path [file join $::folder $name.spice]
    set channel [open $path w]
    puts $channel "* test block\n.subckt block $ports\nX0 vss a b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n$body\n.ends block"
    close $channel
    return $path
}

# Return the capacitance to vss of each net in the written netlist, in fF
proc grounded {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result {}
    foreach {line net ground value} [regexp -all -inline -line {^Cg\d+ (\S+) (\S+) (\S+)$} $text] {
        if {$ground ne "vss"} {
            error "$net is grounded on $ground"
        }
        lappend result $net [format %.3f [expr {$value * 1e15}]]
    }
    return $result
}

proc run {name body args} {
    set target [file join $::folder ${name}_out.spice]
    ground_coupling [netlist $name $body {*}$args] $target
    grounded $target
}

test coupling_on_both_nets {a coupling capacitor goes to vss from each of its nets} -body {
    run coupling "C0 a b 2f"
} -result {a 2.000 b 2.000}

test sums_each_net {capacitors of one net are summed, those to vss counted once, in either order} -body {
    list [run sum_first "C0 a vss 3f\nC1 a b 0.5f\nC2 b vdd 1.5e-15"] \
        [run sum_last "C0 b vdd 1.5e-15\nC1 a b 0.5f\nC2 a vss 3f"]
} -result {{a 3.500 b 2.000 vdd 1.500} {a 3.500 b 2.000 vdd 1.500}}

test keeps_devices {transistors and the subcircuit lines are kept, no capacitor is left between nets} -body {
    set target [file join $folder keep_out.spice]
    ground_coupling [netlist keep "C0 a b 2f\nC1 b vss 1f"] $target
    set channel [open $target r]
    set text [read $channel]
    close $channel
    list [regexp -line {^X0 vss a b vss } $text] [regexp -line {^\.subckt block a b vdd vss$} $text] \
        [regexp -line {^\.ends block$} $text] [llength [regexp -all -inline -line {^C\S* } $text]]
} -result {1 1 1 2}

test garbled_value_fails {a capacitance that is no number fails} -body {
    catch {run garbled "C0 a b 2x"} message
    string match "*capacitance '2x' can't be read*" $message
} -result 1

test no_capacitors_fails {a netlist with no capacitor is no extraction and fails} -body {
    catch {run empty ""} message
    string match "*no capacitor found*" $message
} -result 1

test no_ground_port_fails {a subcircuit without vss fails} -body {
    catch {run no_vss "C0 a b 2f" "a b vdd gnd_x"} message
    string match "*no vss port*" $message
} -result 1

test missing_file_fails {a missing netlist fails} -body {
    catch {ground_coupling [file join $folder absent.spice] [file join $folder absent_out.spice]} message
    string match "*absent.spice*" $message
} -result 1

waveforms::cleanup
cleanupTests
