# Routed netlist for the transistor benches

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow netlist.tcl]
source [file join $here cases waveforms.tcl]

set cells [netlist::read_cells [netlist::read_text [file join $here cases flow_netlist_cells.spice]]]
set routed [netlist::read_text [file join $here cases flow_netlist_routed.cdl]]
set routed3 [netlist::read_text [file join $here cases flow_netlist_routed3.cdl]]

proc convert {text} {
    netlist::convert $text $::cells sequencer
}

# Kit cells

test cells-1 {pins and MOSFETs of the kit's cells} -body {
    lmap name {inv_1 tapvpwrvgnd_1 decap_3 diode_2 dfrtp_1} {
        set cell [dict get $cells sky130_fd_sc_hd__$name]
        list [llength [dict get $cell pins]] [dict get $cell mosfets]
    }
} -result {{6 2} {2 0} {4 2} {5 0} {8 28}}

# Known answer

test convert-1 {ports in bench order, nodes renamed, supply-only cells left out} -body {
    lindex [convert $routed] 0
} -result {.subckt sequencer clk en word_0 word_1 b45 b90 ready vdd vss
Xinput1 word_0 vss vss vdd vdd net1 sky130_fd_sc_hd__inv_1
Xinput2 word_1 vss vss vdd vdd net2 sky130_fd_sc_hd__inv_1
Xb45__dffe_pn0p_ clk net1 en vss vss vdd vdd b45 sky130_fd_sc_hd__dfrtp_1
Xcount_0___dffe_pn0p_ clk net2 en vss vss vdd vdd count_0 sky130_fd_sc_hd__dfrtp_1
Xready__dffe_pn0p_ clk count_0 en vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1
Xantenna_1 count_0 vss vss vdd vdd sky130_fd_sc_hd__diode_2
Xoutput3 b45 vss vss vdd vdd b90 sky130_fd_sc_hd__inv_1
.ends sequencer
}

test convert-2 {counts of kept and dropped cells and their MOSFETs} -body {
    lindex [convert $routed] 1
} -result {cells 7 mosfets 90 dropped 2 dropped_mosfets 2}

test write-1 {the written file carries a title and the subcircuit} -body {
    set folder [waveforms::folder flow_netlist]
    set spice [file join $folder sequencer.spice]
    netlist::write [file join $here cases flow_netlist_routed.cdl] \
        [file join $here cases flow_netlist_cells.spice] $spice
    set text [netlist::read_text $spice]
    list [string match {\* sequencer, routed*} $text] [regexp -all -line {^X} $text]
} -result {1 7}

# Known answer of the 3-bit sequencer

test convert3-1 {word_2 and b180 in bench order, the core's nets renamed} -body {
    lindex [netlist::convert $routed3 $cells sequencer3] 0
} -result {.subckt sequencer3 clk en word_0 word_1 word_2 b45 b90 b180 ready vdd vss
Xinput1 word_2 vss vss vdd vdd net1 sky130_fd_sc_hd__inv_1
Xcore_b180__dffe_pn0p_ clk net1 en vss vss vdd vdd b180 sky130_fd_sc_hd__dfrtp_1
Xcore_ready__dffe_pn0p_ clk core_count_0 en vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1
Xcore_count_0___dffe_pn0p_ clk word_1 en vss vss vdd vdd core_count_0 sky130_fd_sc_hd__dfrtp_1
Xoutput2 word_0 vss vss vdd vdd b45 sky130_fd_sc_hd__inv_1
Xoutput3 b45 vss vss vdd vdd b90 sky130_fd_sc_hd__inv_1
.ends sequencer3
}

test convert3-2 {counts of the 3-bit netlist} -body {
    lindex [netlist::convert $routed3 $cells sequencer3] 1
} -result {cells 6 mosfets 90 dropped 2 dropped_mosfets 2}

test write3-1 {the 3-bit file is titled with its own name} -body {
    set folder [waveforms::folder flow_netlist3]
    set spice [file join $folder sequencer3.spice]
    netlist::write [file join $here cases flow_netlist_routed3.cdl] \
        [file join $here cases flow_netlist_cells.spice] $spice sequencer3
    set text [netlist::read_text $spice]
    list [string match {\* sequencer3, routed*} $text] [regexp -all -line {^\.subckt sequencer3 } $text]
} -result {1 1}

# Refused netlists

test refuse-1 {a missing port fails} -body {
    convert [string map {" ready word" " word"} $routed]
} -returnCodes error -match glob -result {ports of sequencer are *}

test refuse-2 {a cell that the kit lacks fails} -body {
    convert [string map {sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__decap_99} $routed]
} -returnCodes error -result {cell sky130_fd_sc_hd__decap_99 of XDECAP_1 is not in the kit's cell netlist}

test refuse-3 {a pin count that differs from the kit's cell fails} -body {
    convert [string map {"Xinput1 word\[0\] VSS" "Xinput1 word\[0\]"} $routed]
} -returnCodes error -result {Xinput1 connects 5 nets to the 6 pins of sky130_fd_sc_hd__inv_1}

test refuse-4 {two nets that would share a node fail} -body {
    convert [string map {"net2 sky130_fd_sc_hd__inv_1" "count_0 sky130_fd_sc_hd__inv_1"} $routed]
} -returnCodes error -match glob -result {nets * would both become node count_0}

test refuse-5 {a netlist without the subcircuit fails} -body {
    convert [string map {".SUBCKT sequencer" ".SUBCKT other"} $routed]
} -returnCodes error -result {no subcircuit sequencer in the routed netlist}

test refuse-6 {a missing file fails} -body {
    netlist::read_text [file join $here cases absent.cdl]
} -returnCodes error -match glob -result {*absent.cdl is missing}

test refuse-7 {the 2-bit netlist read as the 3-bit one fails} -body {
    netlist::convert [string map {".SUBCKT sequencer " ".SUBCKT sequencer3 " ".ENDS sequencer" ".ENDS sequencer3"} \
        $routed] $cells sequencer3
} -returnCodes error -match glob -result {ports of sequencer3 are *, not the nodes 'clk en word_0 word_1 word_2 b45 b90 b180 ready vdd vss'}

test refuse-8 {the 3-bit netlist read as the 2-bit one fails} -body {
    netlist::convert [string map {sequencer3 sequencer} $routed3] $cells sequencer
} -returnCodes error -match glob -result {ports of sequencer are *word\[2\]*}

test refuse-9 {a design with no port order fails} -body {
    netlist::convert $routed $cells sequencer4
} -returnCodes error -result {no port order for sequencer4, expected one of: sequencer sequencer3}

waveforms::cleanup
cleanupTests
