#!/usr/bin/env tclsh
# Crossing runs and their table

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set config crossings/clasp_beam_shifter_crossings.toml
set out build/crossings
set jobs 2
set benches {}
set rows {insertion_loss rms_phase_error return_loss wake_up supply_current function}
set headings {"IL max (dB)" "RMS error (deg)" "RL min (dB)" "Wake-up (us)" "Idd (uA)" "Function RMS (deg)"}

# Supply current is held at the typical corner alone, so a crossing prints it without judging it.
set judged {insertion_loss rms_phase_error return_loss wake_up function}

proc usage {message} {
    puts stderr "crossings: $message"
    puts stderr "usage: tclsh crossings/run.tcl ?-j CORES? ?--table? BENCH ?BENCH ...?"
    exit 2
}

# Read the arguments
set table_only 0
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -j {
            set jobs [lindex $argv [incr index]]
            if {![string is integer -strict $jobs] || $jobs < 1} {
                usage "-j takes a number of cores, not '$jobs'"
            }
        }
        --table {
            set table_only 1
        }
        default {
            if {[string match -* $argument]} {
                usage "unknown option $argument"
            }
            lappend benches $argument
        }
    }
}
if {!$table_only && ![llength $benches]} {
    usage "no bench named"
}

# Find the crossing corners in the configuration
set channel [open $config r]
set text [read $channel]
close $channel
set corners {}
foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
    if {![regexp -line {^name = "([^"]+)"$} $block -> name]} {
        puts stderr "crossings: a \[\[corner\]\] in $config has no name"
        exit 1
    }
    lappend corners $name
}
if {![llength $corners]} {
    puts stderr "crossings: no \[\[corner\]\] in $config"
    exit 1
}

# Run each crossing into its own folder
set failures {}
set exits {}
if {!$table_only} {
    file mkdir $out
    foreach corner $corners {
        set command [list signoff sim $config {*}$benches --corner $corner -j $jobs --out $out/$corner]
        puts "== $corner: [join $command]"
        flush stdout
        set channel [open |[list {*}$command 2>@1] r]
        set lines {}
        while {[gets $channel line] >= 0} {
            puts $line
            flush stdout
            lappend lines $line
        }
        dict set exits $corner [catch {close $channel}]
        file mkdir $out/$corner
        set log [open $out/$corner/sim.log w]
        puts $log [join $lines \n]
        close $log
    }
}

# Collect each crossing's conditions, figures and row status
set lines {}
foreach corner $corners {
    set folder $out/$corner
    if {![file isfile $folder/sim.log]} {
        lappend failures "$corner: no run in $folder"
        continue
    }

    # Take the conditions from the deck that signoff wrote
    set conditions ""
    foreach deck [lsort [glob -nocomplain -directory $folder/spec -type f */$corner/run.sp]] {
        set channel [open $deck r]
        gets $channel title
        close $channel
        regexp {^\* run at (.*)$} $title -> conditions
        break
    }

    set values {}
    set netlists {}
    if {[file isfile $folder/spec/values.csv]} {
        set channel [open $folder/spec/values.csv r]
        gets $channel
        while {[gets $channel line] >= 0} {
            lassign [split $line ,] row where value unit netlist
            dict set values $row $value
            if {$netlist ni $netlists} {
                lappend netlists $netlist
            }
        }
        close $channel
    }

    set channel [open $folder/sim.log r]
    set log [read $channel]
    close $channel
    # Tell a row not met, which signoff sim also exits on, from a run that failed
    set missed {}
    set unmet 0
    foreach {match row status} [regexp -all -inline -line {^row (\w+), ([^:]+):} $log] {
        if {[string match "met*" $status]} {
            continue
        }
        incr unmet
        if {[string match "not measured*" $status]} {
            lappend failures "$corner: $row not measured"
        } elseif {$row in $judged} {
            lappend missed "$row ($status)"
            lappend failures "$corner: $row $status"
        }
    }
    if {[dict exists $exits $corner] && [dict get $exits $corner] && !$unmet} {
        lappend failures "$corner: signoff sim exited with an error, see $folder/sim.log"
    }

    set cells [list $corner $conditions]
    foreach row $rows {
        if {[dict exists $values $row]} {
            lappend cells [format %.2f [dict get $values $row]]
        } else {
            lappend cells -
        }
    }
    lappend cells [expr {[llength $netlists] ? [join $netlists /] : "-"}] [expr {[llength $missed] ? [join $missed {, }] : "none"}]
    lappend lines $cells
}

# Print the table in reStructuredText
set header [list Crossing Conditions {*}$headings Netlist "Not met"]
set widths {}
foreach heading $header {
    lappend widths [string length $heading]
}
foreach cells $lines {
    set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
}
set rule [join [lmap width $widths {string repeat = $width}] " "]
puts ""
puts $rule
puts [join [lmap width $widths cell $header {format %-*s $width $cell}] " "]
puts $rule
foreach cells $lines {
    puts [string trimright [join [lmap width $widths cell $cells {format %-*s $width $cell}] " "]]
}
puts $rule

if {[llength $failures]} {
    puts stderr "crossings: FAIL"
    foreach failure $failures {
        puts stderr "  $failure"
    }
    exit 1
}
