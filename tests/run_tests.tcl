#!/usr/bin/env tclsh
# Measurement test runner

set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    puts "==== [file tail $file]"
    flush stdout

    # Run each file in its own tclsh, echoing its progress
    set channel [open |[list [info nameofexecutable] $file 2>@1] r]
    set summary {}
    set failures 0
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            set summary [list $pass $skip $fail]
        }
        if {[regexp {^==== \S+ FAILED$} $line]} {
            incr failures
        }
    }
    set crashed [catch {close $channel} message]

    # Count a file that stops short or skips tests as failing
    if {![llength $summary]} {
        puts "[file tail $file]: no summary line, counted as one failure"
        incr failed
        continue
    }
    lassign $summary pass skip fail
    set fail [expr {max($fail, $failures)}]
    if {$crashed && $fail == 0} {
        puts "[file tail $file]: exited with an error ($message), counted as one failure"
        incr fail
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}

if {$passed + $failed == 0} {
    puts "no test files found in $directory"
    set failed 1
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
