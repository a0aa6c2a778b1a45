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

# Read the gate-level netlist argument
if {[llength $argv] > 1} {
    stop "usage: tclsh benches/logic/logic_bench.tcl ?NETLIST?"
}
set netlist [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build/flow/results/sky130hd/sequencer/base/6_final.v"}]]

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
set benches [dict create \
    bench [file join $root benches logic sequencer_bench.sv] \
    reset [file join $root benches logic sequencer_reset.sv]]
foreach required [list $primitives $cells $rtl $netlist {*}[dict values $benches]] {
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
set variants [list \
    rtl_default {} [list $rtl] \
    rtl_short {SETTLE_CYCLES=1 READY_CYCLES=1} [list $rtl] \
    gate_level {} [list $netlist]]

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
        set log [run ${kind}_$variant $top [dict get $benches $kind] $flags $parameters $sources]
        dict lappend logs $kind $log
    }
}

# Print the two figures only once every run has its summary
if {[catch {logic_summary::tally [dict get $logs bench] [dict get $logs reset]} figures]} {
    stop $figures
}
progress "[llength [dict get $logs bench]] bench runs, [llength [dict get $logs reset]] reset runs, netlist $netlist"
foreach {name value} $figures {
    puts "$name = $value"
}
