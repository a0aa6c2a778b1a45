# Design choice of the flow script

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] flow run.tcl]
source [file join $here cases waveforms.tcl]

# Run the script with a work folder in scratch, returning status, stdout and stderr
#
# Each call is refused before the flow starts, so no test runs the flow.
proc run_script {args} {
    set folder [waveforms::folder flow_run]
    set status [catch {exec [info nameofexecutable] $::script {*}$args \
        > $folder/stdout.txt 2> $folder/stderr.txt} message]
    set result [dict create status $status]
    foreach stream {stdout stderr} {
        set handle [open $folder/$stream.txt]
        dict set result $stream [string trim [read $handle]]
        close $handle
    }
    return $result
}

test design-1 {an unknown design stops the script without figures} -body {
    set run [run_script --design sequencer4 [waveforms::folder flow_run_work]]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*unknown design 'sequencer4', expected one of: sequencer sequencer3" [dict get $run stderr]]
} -result {1 {} 1}

test design-2 {a design option without its name stops the bench} -body {
    set run [run_script --bench --design]
    list [dict get $run status] [dict get $run stdout] \
        [string match "*unknown design '', expected one of:*" [dict get $run stderr]]
} -result {1 {} 1}

test design-3 {two work folders stop the script} -body {
    set run [run_script --design sequencer3 one two]
    list [dict get $run status] [dict get $run stdout] [string match "*usage: run.tcl*" [dict get $run stderr]]
} -result {1 {} 1}

test design-4 {the bench without a run folder stops before the flow} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set run [run_script --bench --design sequencer3]
    array set ::env $saved
    list [dict get $run status] [dict get $run stdout] \
        [string match "*no run folder*" [dict get $run stderr]]
} -result {1 {} 1}

waveforms::cleanup
cleanupTests
