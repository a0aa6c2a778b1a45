#!/usr/bin/env tclsh
# Sequencer through the stock OpenROAD flow

set flow_dir [file dirname [file normalize [info script]]]
set root [file dirname $flow_dir]
source [file join $root benches measure.tcl]
source [file join $flow_dir report.tcl]
source [file join $flow_dir netlist.tcl]

set usage "usage: run.tcl ?--design sequencer|sequencer3? WORK_HOME\
    | run.tcl --bench ?--design sequencer|sequencer3? (runs in SIGNOFF_DIR)"
set designs {sequencer sequencer3}

proc fail {message} {
    return -code error -errorcode {MEASURE FAIL} $message
}

# Take the design name out of the arguments
proc design_option {arguments_name} {
    upvar 1 $arguments_name arguments
    set design sequencer
    set index [lsearch -exact $arguments --design]
    if {$index >= 0} {
        set design [lindex $arguments $index+1]
        if {$design ni $::designs} {
            fail "unknown design '$design', expected one of: $::designs"
        }
        set arguments [lreplace $arguments $index $index+1]
    }
    return $design
}

# Pick the work folder
proc work_folder {arguments} {
    if {$arguments eq "--bench"} {
        return [measure::run_folder {}]
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        fail $::usage
    }
    set work [file normalize [lindex $arguments 0]]
    file mkdir $work
    return $work
}

# Check the tools and kits the flow needs
proc check_setup {} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            fail "$name does not name a folder"
        }
    }
    foreach tool {make openroad yosys} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }
}

# Run the flow from scratch, logging all of it and echoing each stage
proc run_flow {work design} {
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder sky130hd $design]
    }
    file delete [file join $work $design.cdl] [file join $work $design.spice]
    set log [file join $work flow.log]
    set ::env(TMPDIR) /tmp
    set command [list make -C $::env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $::flow_dir config.mk] DESIGN_NAME=$design WORK_HOME=$work]
    puts "flow: running $design through the stock flow into $work, log in $log"
    flush stdout

    set start [clock milliseconds]
    set output [open $log w]
    set pipe [open |[list {*}$command 2>@1] r]
    set first_error ""
    while {[gets $pipe line] >= 0} {
        puts $output $line
        if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
            puts "flow: stage $stage ($script)"
            flush stdout
        }
        if {$first_error eq "" && [regexp {\m(ERROR|Error)\M|\*\*\*} $line]} {
            set first_error [string trim $line]
        }
    }
    close $output
    if {[catch {close $pipe}]} {
        fail "the flow stopped at '$first_error', see $log"
    }
    puts [format "flow: finished in %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Convert the routed netlist for the transistor benches
proc bench_netlist {work design} {
    set cdl [file join $work $design.cdl]
    file copy -force [file join $work results sky130hd $design base 6_final.cdl] $cdl
    set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set spice [file join $work $design.spice]
    if {[catch {netlist::write $cdl $cells $spice $design} counts]} {
        fail "routed netlist: $counts"
    }
    puts "flow: wrote $spice ([dict get $counts cells] cells, [dict get $counts mosfets] MOSFETs,\
        [dict get $counts dropped] supply-only cells left out)"
}

measure::main flow/run.tcl {
    set arguments $argv
    set design [design_option arguments]
    set work [work_folder $arguments]
    check_setup
    run_flow $work $design
    bench_netlist $work $design
    flow_report::read_run $work $design
}
