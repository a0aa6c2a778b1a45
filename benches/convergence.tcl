#!/usr/bin/env tclsh
# Time-step convergence of the long transients

namespace eval convergence {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {wake function compression supply edge}
    variable figures {
        wake {wake_us idd_ua}
        function {rms_phase_error_deg settle_margin_min_ns}
        compression {p1db_dbm switch_forward_v}
        supply {idd_ua}
        edge {edge_ns}
    }

    # configuration, deck and corner of each transient bench
    # The macro's supply current is held at tt alone, so it is checked there. Function and compression
    # take their steps from the includes that both word widths share, as does the supply current.
    variable sources {
        wake {signoff/clasp_beam_shifter.toml benches/wake.sp ss_cold}
        function {signoff/clasp_beam_shifter.toml benches/function.inc ss_cold}
        compression {signoff/clasp_beam_shifter.toml benches/compression.inc ss_cold}
        supply {signoff/clasp_macro.toml benches/supply.inc tt}
        edge {signoff/bias_driver.toml benches/driver_edge.sp ss_cold}
    }
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc convergence::fail {message} {
    return -code error -errorcode {CONVERGENCE FAIL} $message
}

proc convergence::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return a SPICE number with an optional scale suffix in seconds
proc convergence::seconds {text} {
    variable number
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
    if {![regexp -nocase -- "^($number)(\[fpnum\]?)s?\$" [string trim $text] -> mantissa suffix]} {
        fail "'$text' is not a time"
    }
    set value [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
    if {$value <= 0} {
        fail "time step '$text' is not positive"
    }
    return $value
}

# Write a step for --at in picoseconds, as signoff passes it to the deck as given
proc convergence::picoseconds {seconds} {
    format %gp [expr {$seconds * 1e12}]
}

# Return the tran_step of a deck's .param line, which must be given exactly once
proc convergence::deck_step {path} {
    set matches [regexp -all -inline -nocase -line -- {^\s*\.param\s+tran_step\s*=\s*(\S+)\s*$} [read_text $path]]
    if {[llength $matches] != 2} {
        fail "$path: expected one '.param tran_step=VALUE' line, found [expr {[llength $matches] / 2}]"
    }
    seconds [lindex $matches 1]
}

# Return the value printed under a name as 'name = number', which must occur exactly once
proc convergence::printed {text name where} {
    variable number
    set values [lmap {line value} [regexp -all -inline -line -- "^\\s*${name}\\s*=\\s*(\\S+)\\s*\$" $text] {set value}]
    if {![llength $values]} {
        fail "$where: no '$name = ...' line"
    }
    if {[llength $values] > 1} {
        fail "$where: '$name' printed [llength $values] times ([join $values {, }])"
    }
    set value [lindex $values 0]
    if {![regexp -- "^$number\$" $value] || [catch {expr {double($value)}} value]} {
        fail "$where: $name = '[lindex $values 0]' is not a finite number"
    }
    return $value
}

# Read one run folder: its time step, ngspice analysis time and figures
#
# Figures come from the deck's prints in run.log and from the post script's
# output in post.log. Every transient's 'Total analysis time' line is summed,
# because compression runs one transient a word.
proc convergence::read_run {folder names} {
    set log [read_text [file join $folder run.log]]
    set post [read_text [file join $folder post.log]]
    foreach line [split $post \n] {
        if {[regexp {: FAIL: (.*)$} $line -> message]} {
            fail "$folder: post script failed: $message"
        }
    }

    set step [printed $log tran_step "$folder/run.log"]
    if {$step <= 0} {
        fail "$folder/run.log: tran_step = $step is not positive"
    }
    set times [regexp -all -inline -line -- {^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$} $log]
    if {![llength $times]} {
        fail "$folder/run.log: no 'Total analysis time' line"
    }
    set cpu 0.0
    foreach {line value} $times {
        if {![string is double -strict $value] || $value < 0} {
            fail "$folder/run.log: analysis time '$value' is not a number of seconds"
        }
        set cpu [expr {$cpu + $value}]
    }

    set values {}
    foreach name $names {
        if {[regexp -line -- "^\\s*${name}\\s*=" $post]} {
            dict set values $name [printed $post $name "$folder/post.log"]
        } else {
            dict set values $name [printed $log $name "$folder/run.log"]
        }
    }
    dict create folder $folder step $step cpu $cpu figures $values
}

# Return the runs of one bench as {normal quarter}, from exactly two run folders
proc convergence::pair {runs} {
    if {[llength $runs] != 2} {
        fail "expected two runs, one at the deck's step and one at a quarter of it, found [llength $runs]"
    }
    lassign $runs normal quarter
    if {[dict get $normal step] < [dict get $quarter step]} {
        lassign $runs quarter normal
    }
    set ratio [expr {[dict get $normal step] / [dict get $quarter step]}]
    if {abs($ratio - 4.0) > 1e-6} {
        fail [format "steps %s and %s are not a factor of 4 apart" \
            [picoseconds [dict get $normal step]] [picoseconds [dict get $quarter step]]]
    }
    list $normal $quarter
}

# Read the run folders of a bench at one corner under a signoff sim output folder
proc convergence::bench_runs {out bench corner} {
    variable figures
    set parent [file join $out $bench spec $bench]
    set folders [lsort [glob -nocomplain -type d -directory $parent ${corner}_*]]
    if {![llength $folders]} {
        fail "no run folder at $corner under $parent"
    }
    set runs {}
    foreach folder $folders {
        lappend runs [read_run $folder [dict get $figures $bench]]
    }
    pair $runs
}

proc convergence::shown {seconds} {
    format "%g ps" [expr {$seconds * 1e12}]
}

# Return table rows {bench figure step value quarter_step value difference} and CPU rows
proc convergence::rows {bench normal quarter} {
    set figure_rows {}
    dict for {name value} [dict get $normal figures] {
        set fine [dict get $quarter figures $name]
        lappend figure_rows [list $bench $name \
            [shown [dict get $normal step]] [format %.5g $value] \
            [shown [dict get $quarter step]] [format %.5g $fine] \
            [format %+.3g [expr {$value - $fine}]]]
    }
    set cpu [dict get $normal cpu]
    set fine_cpu [dict get $quarter cpu]
    set ratio -
    if {$cpu > 0} {
        set ratio [format %.2f [expr {$fine_cpu / $cpu}]]
    }
    set cpu_row [list $bench \
        [shown [dict get $normal step]] [format %.0f $cpu] \
        [shown [dict get $quarter step]] [format %.0f $fine_cpu] $ratio]
    list $figure_rows $cpu_row
}

# Lay rows out as a reStructuredText simple table
proc convergence::rst {header rows} {
    set widths [lmap heading $header {string length $heading}]
    foreach cells $rows {
        set widths [lmap width $widths cell $cells {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] " "]
    set lines [list $rule [string trimright [join [lmap width $widths cell $header {format %-*s $width $cell}] " "]] $rule]
    foreach cells $rows {
        lappend lines [string trimright [join [lmap width $widths cell $cells {format %-*s $width $cell}] " "]]
    }
    lappend lines $rule
    join $lines \n
}

proc convergence::usage {message} {
    puts stderr "convergence: $message"
    puts stderr "usage: tclsh benches/convergence.tcl ?--corner CORNER? ?--out FOLDER? ?--table? ?BENCH ...?"
    exit 2
}

proc convergence::main {arguments} {
    variable root
    variable benches
    variable figures
    variable sources

    set corner ""
    set out build/convergence
    set table_only 0
    set chosen {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -- $argument {
            --corner {
                set corner [lindex $arguments [incr index]]
            }
            --out {
                set out [lindex $arguments [incr index]]
            }
            --table {
                set table_only 1
            }
            default {
                if {[string match -* $argument]} {
                    usage "unknown option $argument"
                }
                if {$argument ni $benches} {
                    usage "no transient bench '$argument' (one of [join $benches {, }])"
                }
                lappend chosen $argument
            }
        }
    }
    if {$out eq ""} {
        usage "--out takes a value"
    }
    if {![llength $chosen]} {
        set chosen $benches
    }
    cd $root

    # Run each bench at its deck's step and a quarter of it, two runs side by side
    set failures {}
    if {!$table_only} {
        file mkdir $out
        foreach bench $chosen {
            lassign [dict get $sources $bench] config deck bench_corner
            if {$corner ne ""} {
                set bench_corner $corner
            }
            try {
                set step [deck_step $deck]
            } trap CONVERGENCE message {
                lappend failures "$bench: $message"
                continue
            }
            set steps [picoseconds $step],[picoseconds [expr {$step / 4.0}]]
            set command [list signoff sim $config $bench --corner $bench_corner --at tran_step=$steps -j 2 --out $out/$bench]
            puts "== $bench: [join $command]"
            flush stdout
            set channel [open |[list {*}$command 2>@1] r]
            set lines {}
            while {[gets $channel line] >= 0} {
                puts $line
                flush stdout
                lappend lines $line
            }
            if {[catch {close $channel}]} {
                lappend failures "$bench: signoff sim exited with an error, see $out/$bench.log"
            }
            set log [open $out/$bench.log w]
            puts $log [join $lines \n]
            close $log
        }
    }

    # Tabulate the figures at both steps
    set figure_rows {}
    set cpu_rows {}
    foreach bench $chosen {
        set bench_corner [expr {$corner ne "" ? $corner : [lindex [dict get $sources $bench] 2]}]
        try {
            lassign [bench_runs $out $bench $bench_corner] normal quarter
            lassign [rows $bench $normal $quarter] rows cpu_row
            lappend figure_rows {*}$rows
            lappend cpu_rows $cpu_row
        } trap CONVERGENCE message {
            lappend failures "$bench: $message"
        }
    }
    set text ""
    if {[llength $figure_rows]} {
        append text [rst {Bench Figure Step Value "Quarter step" Value Difference} $figure_rows] \n\n
        append text [rst {Bench Step "CPU (s)" "Quarter step" "CPU (s)" Ratio} $cpu_rows] \n
        puts ""
        puts -nonewline $text
        file mkdir $out
        set channel [open $out/table.rst w]
        puts -nonewline $channel $text
        close $channel
    }

    if {[llength $failures]} {
        puts stderr "convergence: FAIL"
        foreach failure $failures {
            puts stderr "  $failure"
        }
        exit 1
    }
    puts "convergence: [llength $chosen] benches, table in $out/table.rst"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    convergence::main $::argv
}
