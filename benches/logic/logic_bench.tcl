#!/usr/bin/env tclsh
# Sequencer logic bench and reset test

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join [file dirname [file normalize [info script]]] logic_summary.tcl]

proc stop {message} {
    puts stderr "logic_bench: FAIL: $message"
    exit 1
}

proc progress {message} {
    puts stderr "logic_bench: $message"
}

# Read the word width and the gate-level netlist
set usage "usage: tclsh benches/logic/logic_bench.tcl ?--bits 2|3? ?NETLIST?"
set routed {
    2 build/flow/results/sky130hd/sequencer/base/6_final.v
    3 build/flow3/results/sky130hd/sequencer3/base/6_final.v
}
set arguments $argv
set word_bits 2
set index [lsearch -exact $arguments --bits]
if {$index >= 0} {
    set word_bits [lindex $arguments $index+1]
    if {![dict exists $routed $word_bits]} {
        stop "no sequencer has '$word_bits' word bits; $usage"
    }
    set arguments [lreplace $arguments $index $index+1]
}
if {[llength $arguments] > 1 || [string match -* [lindex $arguments 0]]} {
    stop $usage
}
set netlist [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : [dict get $routed $word_bits]}]]

# Check the tools and inputs
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        stop "$tool not found"
    }
}
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
    stop "PDK_ROOT is not set"
}
set cell_models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set primitives [file join $cell_models primitives.v]
set cells [file join $cell_models sky130_fd_sc_hd.v]
set rtl [file join $root rtl sequencer.sv]
set select [file join $root benches logic sequencer_select.sv]
set benches [dict create \
    bench [file join $root benches logic sequencer_bench.sv] \
    reset [file join $root benches logic sequencer_reset.sv]]
foreach required [list $primitives $cells $rtl $select $netlist {*}[dict values $benches]] {
    if {![file readable $required]} {
        stop "cannot read $required"
    }
}

# Run in signoff's folder, or in build/logic
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work $::env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

# Netlists under test
#
# The stock flow's netlist can hold tap, fill and decap cells. The kit's models
# of those compile without USE_POWER_PINS as modules with no ports.
set gate_flags [list -DGATE_LEVEL -DFUNCTIONAL -DUNIT_DELAY=#1 $primitives $cells]
set width WORD_BITS=$word_bits
set variants [list \
    rtl_default [list $width] [list $select $rtl] \
    rtl_short [list $width SETTLE_CYCLES=1 READY_CYCLES=1] [list $select $rtl] \
    gate_level [list $width] [list $select $netlist]]

# Compile and run one testbench, keeping its log
proc run {name top bench flags parameters sources} {
    global work
    set image [file join $work $name.vvp]
    set compile_log [file join $work $name.compile.log]
    set log [file join $work $name.log]
    file delete $image $log
    set options [list -g2012 -Wall -Wno-timescale -s $top -o $image]
    foreach parameter $parameters {
        lappend options -P $top.$parameter
    }
    progress "compiling $name"
    if {[catch {exec iverilog {*}$options {*}$flags $bench {*}$sources >& $compile_log}]} {
        set handle [open $compile_log]
        puts stderr [read $handle]
        close $handle
        stop "$name did not compile"
    }
    progress "running $name"
    set status [catch {exec vvp -n $image >& $log} message]
    set handle [open $log]
    puts stderr [string trimright [read $handle]]
    close $handle
    if {$status} {
        stop "$name ended with an error: $message"
    }
    return $log
}

set logs [dict create bench {} reset {}]
foreach kind {bench reset} {
    set top [file rootname [file tail [dict get $benches $kind]]]
    foreach {variant parameters sources} $variants {
        set flags [expr {$variant eq "gate_level" ? $gate_flags : {}}]
        set log [run ${kind}_${word_bits}bit_$variant $top [dict get $benches $kind] $flags $parameters $sources]
        dict lappend logs $kind $log
    }
}

# Print the two figures only once every run has its summary
if {[catch {logic_summary::tally [dict get $logs bench] [dict get $logs reset]} figures]} {
    stop $figures
}
progress "[llength [dict get $logs bench]] bench runs, [llength [dict get $logs reset]] reset runs,\
    $word_bits word bits, netlist $netlist"
foreach {name value} $figures {
    puts "$name = $value"
}
