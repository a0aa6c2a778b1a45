#!/usr/bin/env tclsh
# Coil tolerance of both variants

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tolerance coils.tcl]

set out build/coil_tolerance
set corners {tt ss_cold ff_hot}
set feed 0.2n

# variants, their coils and the design targets of the architecture's budgets
# Targets are {tt other-corners} pairs: insertion loss at most, RMS error at most, return loss at least.
set variants {
    2-bit {
        config signoff/clasp_beam_shifter.toml
        circuit circuits/clasp_beam_shifter.spice
        coils {ls45 lmid ls90 lp45 lp90}
        shunt {lp45 lp90}
        targets {il {2.0 2.0} rms {1.5 3.5} rl {15.0 12.0}}
    }
    3-bit {
        config signoff/clasp_beam_shifter3.toml
        circuit circuits/clasp_beam_shifter3.spice
        coils {l3_s45 l3_mid45 l3_mid90 l3_s90 l3_p45 l3_p90}
        shunt {l3_p45 l3_p90}
        targets {il {2.6 2.6} rms {2.0 2.0} rl {14.0 14.0}}
    }
}

# Read the arguments
set table_only 0
set chosen {}
foreach argument $argv {
    switch -- $argument {
        --table {set table_only 1}
        default {
            if {![dict exists $variants $argument]} {
                puts stderr "usage: tclsh tolerance/run.tcl ?--table? ?2-bit? ?3-bit?"
                exit 2
            }
            lappend chosen $argument
        }
    }
}
if {![llength $chosen]} {
    set chosen [dict keys $variants]
}

# List each variant's cases as name, label and the one setting of the run
# The shunt coils set the phase steps most, so they also run at 5 %.
proc cases {coils shunt values feed} {
    set cases [list nominal "nominal" {}]
    foreach coil $coils {
        set errors [expr {$coil in $shunt ? {-10 -5 5 10} : {-10 10}}]
        foreach error $errors {
            set value [format %.4gn [expr {[dict get $values $coil] * (1.0 + $error / 100.0) * 1e9}]]
            set tag [expr {$error < 0 ? "minus" : "plus"}][expr {abs($error)}]
            lappend cases ${coil}_$tag "$coil [format %+d $error] %" "$coil=$value"
        }
    }
    foreach error {-10 -5 -2.5 2.5 5 10} {
        set tag [expr {$error < 0 ? "minus" : "plus"}][string map {. _} [expr {abs($error)}]]
        lappend cases all_$tag "every coil [expr {$error > 0 ? "+" : ""}]$error %" "coil_error=[expr {$error / 100.0}]"
    }
    foreach q {10 20} {
        lappend cases q$q "Q of $q" "coil_q=$q"
    }
    lappend cases feed "$feed feed on every pin" "coil_feed=$feed"
    return $cases
}

# Run one case at the three corners
proc run_case {config folder setting} {
    global corners
    set command [list signoff sim $config sparam --corner [join $corners ,] -j 3 --out $folder]
    if {$setting ne ""} {
        lappend command --at $setting
    }
    puts "== [join $command]"
    flush stdout
    if {[catch {exec {*}$command 2>@1} output]} {
        puts $output
        error "signoff sim failed for [file tail $folder]"
    }
    foreach line [split $output \n] {
        if {[string match "sparam *" $line]} {
            puts "   [string range $line 0 120]"
        }
    }
}

# Judge a case's figures at a corner against the design targets
proc on_target {targets corner il rms rl} {
    set column [expr {$corner eq "tt" ? 0 : 1}]
    expr {$il <= [lindex [dict get $targets il] $column] && $rms <= [lindex [dict get $targets rms] $column]
        && $rl >= [lindex [dict get $targets rl] $column]}
}

set failures 0
set report {}
foreach variant $chosen {
    dict with variants $variant {}
    set values [coils::read_values $circuit $coils]
    set rows {}
    set limits_kept {}
    set targets_kept {}
    foreach {name label setting} [cases $coils $shunt $values $feed] {
        set folder [file join $out $variant $name]
        if {!$table_only} {
            if {[catch {run_case $config $folder $setting} message]} {
                puts stderr "coil tolerance: $message"
                incr failures
                continue
            }
        }

        # Read the figures and the status of every row
        if {[catch {
            set table [coils::read_values_csv [file join $folder spec values.csv]]
            set statuses [coils::read_statuses [file join $folder spec table.md]]
            set figures {}
            foreach corner $corners {
                lappend figures [coils::figure $table rms_phase_error $corner] \
                    [coils::figure $table insertion_loss $corner] [coils::figure $table return_loss $corner]
            }
        } message]} {
            puts stderr "coil tolerance: $variant $name: $message"
            incr failures
            continue
        }
        # Leave the stretch rows out, because --corner judges them at every corner, not at tt alone
        set rows_met 1
        foreach status [dict values $statuses] {
            if {![string match "*stretch*" $status] && ![string match met* $status]} {
                set rows_met 0
            }
        }
        set targets_met 1
        foreach corner $corners {rms il rl} $figures {
            if {![on_target $targets $corner $il $rms $rl]} {
                set targets_met 0
            }
        }
        lappend rows [list $label {*}$figures [expr {$rows_met ? "yes" : "no"}] [expr {$targets_met ? "yes" : "no"}]]
    }

    # Print the table as reStructuredText
    lappend report "$variant variant (RMS phase error deg, insertion loss dB, return loss dB at tt, ss_cold, ff_hot)" ""
    set widths {28 6 6 6 6 6 6 6 6 6 5 7}
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    lappend report $rule
    lappend report [format "%-28s %-6s %-6s %-6s %-6s %-6s %-6s %-6s %-6s %-6s %-5s %-7s" Case "RMS" "IL" "RL" "RMS" "IL" "RL" "RMS" "IL" "RL" Rows Targets]
    lappend report $rule
    foreach row $rows {
        set cells [list [lindex $row 0]]
        foreach value [lrange $row 1 9] {
            lappend cells [format %.2f $value]
        }
        lappend report [format "%-28s %-6s %-6s %-6s %-6s %-6s %-6s %-6s %-6s %-6s %-5s %-7s" {*}$cells {*}[lrange $row 10 11]]
    }
    lappend report $rule ""
}

file mkdir $out
set channel [open [file join $out table.rst] w]
puts $channel [join $report \n]
close $channel
puts [join $report \n]
puts "coil tolerance: table in [file join $out table.rst], $failures failures"
exit [expr {$failures > 0}]
