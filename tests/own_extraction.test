# Netlist filter of the extracted cores

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. layout own_extraction.tcl]
source [file join $here cases waveforms.tcl]
set folder [waveforms::folder own_extraction]

# Write a small extracted core
proc netlist {name body} {
    set path [file join $::folder $name.spice]
    set channel [open $path w]
    puts $channel "* test core\n.subckt core xin t y pw1_p dnw_p vss\n$body\n.ends core"
    close $channel
    return $path
}

proc read_back {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc transistors {text} {
    regexp -all -inline -line {^X\S* .*fet.*$} $text
}

set two_fingers {X0 xin g t pw1_p sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=3 ps=30 w=40 l=0.15
X1 t g xin pw1_p sky130_fd_pr__nfet_01v8 ad=5 pd=50 as=7 ps=70 w=40 l=0.15
C0 pw1_p dnw_p 40f
C1 dnw_p vss 1.5e-13
C2 t vss 2.5e-15
C3 xin dnw_p 1e-15}

test joins_swapped_fingers {the second finger's areas are swapped back before summing} -body {
    filter [netlist joined $two_fingers] [file join $folder joined_out.spice]
    transistors [read_back [file join $folder joined_out.spice]]
} -result {{X0 xin g t pw1_p sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=4 as=4 pd=40 ps=40 mult=2 m=2}}

test keeps_orientation {unequal areas land on the first finger's drain and source} -body {
    set body [string map {ad=5 ad=2 as=7 as=9} $two_fingers]
    filter [netlist oriented $body] [file join $folder oriented_out.spice]
    transistors [read_back [file join $folder oriented_out.spice]]
} -result {{X0 xin g t pw1_p sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=5 as=2.5 pd=40 ps=40 mult=2 m=2}}

test drops_well_junctions {pw to dnw and dnw to vss go, wire capacitors stay} -body {
    filter [netlist wells $two_fingers] [file join $folder wells_out.spice]
    set text [read_back [file join $folder wells_out.spice]]
    list [regexp -line {^C0 } $text] [regexp -line {^C1 } $text] [regexp -line {^C2 } $text] \
        [regexp -line {^C3 } $text]
} -result {0 0 1 1}

test drops_either_order {a junction capacitor written dnw first is dropped too} -body {
    set body [string map {"C0 pw1_p dnw_p" "C0 dnw_p pw1_p" "C1 dnw_p vss" "C1 vss dnw_p"} $two_fingers]
    filter [netlist reversed $body] [file join $folder reversed_out.spice]
    set text [read_back [file join $folder reversed_out.spice]]
    list [regexp -line {^C0 } $text] [regexp -line {^C1 } $text]
} -result {0 0}

test separate_gates {fingers on different gates stay separate devices} -body {
    set body [string map {"X1 t g xin" "X1 t h xin"} $two_fingers]
    filter [netlist gates $body] [file join $folder gates_out.spice]
    llength [transistors [read_back [file join $folder gates_out.spice]]]
} -result 2

test no_junction_fails {a netlist with no well junction capacitor is refused} -body {
    filter [netlist bare {X0 xin g t pw1_p sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=3 ps=30 w=40 l=0.15}] \
        [file join $folder bare_out.spice]
} -returnCodes error -match glob -result {*no well junction capacitor*}

test unequal_fingers_fail {fingers of different widths are refused} -body {
    filter [netlist unequal [string map {"w=40 l=0.15\nC0" "w=20 l=0.15\nC0"} $two_fingers]] \
        [file join $folder unequal_out.spice]
} -returnCodes error -match glob -result {*finger width*}

test garbled_value_fails {a capacitance that is not a number is refused} -body {
    filter [netlist garbled [string map {40f 40x} $two_fingers]] [file join $folder garbled_out.spice]
} -returnCodes error -match glob -result {*can't be read*}

test missing_size_fails {a transistor without its areas is refused} -body {
    filter [netlist sizeless [string map {"ad=1 pd=10 " ""} $two_fingers]] [file join $folder sizeless_out.spice]
} -returnCodes error -match glob -result {*no ad*}

test drops_block_junctions {the well nets of rf_block, named by their core, go the same way} -body {
    set body {X0 x1_p g t pw45_1p sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=3 ps=30 w=40 l=0.15
C0 pw45_1p dnw45_p 40f
C1 dnw90_n vss 1.5e-13
C2 pw90_4n dnw90_n 2e-14
C3 x1_p dnw45_p 1e-15
C4 pw45_1p vss 3e-15}
    filter [netlist block $body] [file join $folder block_out.spice]
    set text [read_back [file join $folder block_out.spice]]
    lmap name {C0 C1 C2 C3 C4} {regexp -line "^$name " $text}
} -result {0 0 0 1 1}

test drops_swap_junctions {the swap's eight p-wells share one deep n-well, dnw, and go the same way} -body {
    set body {X0 c1_p g ma_p pwa1_p sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=3 ps=30 w=40 l=0.15
C0 pwa1_p dnw 40f
C1 dnw vss 1.5e-13
C2 pwb2_n dnw 2e-14
C3 pw180_b1p dnw180 2e-14
C4 c2_n dnw 1e-15
C5 pwa1_p vss 3e-15
C6 ma_p dnwell 1e-15}
    filter [netlist swap $body] [file join $folder swap_out.spice]
    set text [read_back [file join $folder swap_out.spice]]
    lmap name {C0 C1 C2 C3 C4 C5 C6} {regexp -line "^$name " $text}
} -result {0 0 0 0 1 1 1}

test missing_file_fails {a missing netlist is an error} -body {
    filter [file join $folder absent.spice] [file join $folder absent_out.spice]
} -returnCodes error -match glob -result {*absent.spice*}

waveforms::cleanup
cleanupTests
