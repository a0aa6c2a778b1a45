# Time-step convergence table

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here cases waveforms.tcl]
source [file join $here .. benches convergence.tcl]

# Write one run folder as signoff sim leaves it: the deck's log and the post script's output
proc write_run {out bench folder step log_lines post_lines} {
    set path [file join $out $bench spec $bench $folder]
    file mkdir $path
    set channel [open [file join $path run.log] w]
    puts $channel "\nCircuit: * run at ss, 1.62 V, -20 C, res high, cap high\n"
    puts $channel "Doing analysis at TEMP = -20.000000 and TNOM = 27.000000"
    if {$step ne ""} {
        puts $channel [format "tran_step = %.10e" $step]
    }
    puts $channel [join $log_lines \n]
    puts $channel "Note: Simulation executed from .control section"
    close $channel
    set channel [open [file join $path post.log] w]
    puts $channel "${bench}_post: 125000 samples from $path"
    puts $channel [join $post_lines \n]
    puts $channel "${bench}_post: [llength $post_lines] figures"
    close $channel
    return $path
}

proc wake_runs {name} {
    set out [waveforms::folder $name]
    write_run $out wake ss_cold_tran_step_20p 20e-12 \
        {"idd_ua = 9.1000000000e-01" "Total analysis time (seconds) = 260.5"} \
        {"wake_us = 0.7161" "phase_ref_deg = -61.2"}
    write_run $out wake ss_cold_tran_step_5p 5e-12 \
        {"idd_ua = 8.9000000000e-01" "Total analysis time (seconds) = 1000.25"} \
        {"wake_us = 0.7149" "phase_ref_deg = -60.4"}
    return $out
}

proc compression_runs {name {fine_post {"p1db_dbm = 14.955" "switch_forward_v = 0.2894"}}} {
    set out [waveforms::folder $name]
    write_run $out compression ss_cold_tran_step_20p 20e-12 \
        {"Total analysis time (seconds) = 10.5" "Total analysis time (seconds) = 11.5" \
         "Total analysis time (seconds) = 12" "Total analysis time (seconds) = 8"} \
        {"p1db_00_dbm = 14.637" "p1db_dbm = 14.637" "switch_forward_v = 0.2900"}
    write_run $out compression ss_cold_tran_step_5p 5e-12 \
        {"Total analysis time (seconds) = 30" "Total analysis time (seconds) = 29" \
         "Total analysis time (seconds) = 30" "Total analysis time (seconds) = 28"} \
        $fine_post
    return $out
}

proc run_script {args} {
    set channel [open |[list [info nameofexecutable] [file join $::here .. benches convergence.tcl] {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

proc run {figures step cpu} {
    dict create folder synthetic step $step cpu $cpu figures $figures
}

# Steps

test seconds-1 {SPICE times with and without a scale} -body {
    lmap text {20p 2.5p 5e-12 0.02n 20ps 1e-3n} {format %.4g [convergence::seconds $text]}
} -result {2e-11 2.5e-12 5e-12 2e-11 2e-11 1e-12}

test seconds-2 {a garbled, empty or non-positive step fails} -body {
    lmap text {20x {} -5p 0 p20} {waveforms::failure {convergence::seconds $text}}
} -result {{'20x' is not a time} {'' is not a time} {time step '-5p' is not positive} {time step '0' is not positive} {'p20' is not a time}}

test picoseconds-1 {a quarter step is written for --at} -body {
    list [convergence::picoseconds 20e-12] [convergence::picoseconds 5e-12] [convergence::picoseconds 2.5e-12]
} -result {20p 5p 2.5p}

test deck-step-1 {the step is read from its .param line} -body {
    set folder [waveforms::folder deck_step]
    set channel [open $folder/bench.sp w]
    puts $channel "* bench\n.param vdd=1.8 t_step=80n\n.param tran_step=10p\n.csparam tran_step={tran_step}"
    close $channel
    convergence::deck_step $folder/bench.sp
} -result 1e-11

test deck-step-2 {a deck without the step, or with two, fails} -body {
    set folder [waveforms::folder deck_step_bad]
    set channel [open $folder/none.sp w]
    puts $channel "* bench\n.param t_step=80n"
    close $channel
    set channel [open $folder/two.sp w]
    puts $channel "* bench\n.param tran_step=20p\n.param tran_step=5p"
    close $channel
    list [waveforms::failure {convergence::deck_step $folder/none.sp}] \
        [waveforms::failure {convergence::deck_step $folder/two.sp}] \
        [waveforms::failure {convergence::deck_step $folder/missing.sp}]
} -result [list \
    "[file join $waveforms::base deck_step_bad none.sp]: expected one '.param tran_step=VALUE' line, found 0" \
    "[file join $waveforms::base deck_step_bad two.sp]: expected one '.param tran_step=VALUE' line, found 2" \
    "[file join $waveforms::base deck_step_bad missing.sp] is missing"]

test deck-step-3 {every transient deck gives its step once} -body {
    lmap bench $convergence::benches {
        expr {[convergence::deck_step [file join $here .. [lindex [dict get $convergence::sources $bench] 1]]] > 0}
    }
} -result {1 1 1 1 1}

# Run folders

test read-run-1 {known step, summed analysis time and figures from both logs} -body {
    set out [compression_runs read_run]
    set run [convergence::read_run [file join $out compression spec compression ss_cold_tran_step_20p] {p1db_dbm}]
    list [dict get $run step] [dict get $run cpu] [dict get $run figures]
} -result {2e-11 42.0 {p1db_dbm 14.637}}

test read-run-2 {a figure printed by the deck is read from run.log} -body {
    set out [wake_runs read_run_wake]
    set run [convergence::read_run [file join $out wake spec wake ss_cold_tran_step_5p] {wake_us idd_ua}]
    list [dict get $run step] [dict get $run cpu] [dict get $run figures]
} -result {5e-12 1000.25 {wake_us 0.7149 idd_ua 0.89}}

test read-run-3 {a post script failure fails the run} -body {
    set out [waveforms::folder read_run_failed]
    set folder [write_run $out function ss_cold_tran_step_5p 5e-12 {"Total analysis time (seconds) = 900"} \
        {"function_post: FAIL: state 01: 0 ready rises from 1156.250 ns to 1593.750 ns, expected exactly one"}]
    waveforms::failure {convergence::read_run $folder {rms_phase_error_deg}}
} -match glob -result {*: post script failed: state 01: 0 ready rises*}

test read-run-4 {a missing figure, a garbled value or a figure printed twice fails} -body {
    set out [waveforms::folder read_run_bad]
    set missing [write_run $out wake missing 5e-12 {"Total analysis time (seconds) = 9"} {"wake_us = 0.7"}]
    set garbled [write_run $out wake garbled 5e-12 {"Total analysis time (seconds) = 9" "idd_ua = 1.0"} {"wake_us = nan"}]
    set twice [write_run $out wake twice 5e-12 {"Total analysis time (seconds) = 9" "idd_ua = 1.0"} {"wake_us = 0.7" "wake_us = 0.8"}]
    lmap folder [list $missing $garbled $twice] {
        regsub {^.*/} [waveforms::failure {convergence::read_run $folder {wake_us idd_ua}}] {}
    }
} -result {{run.log: no 'idd_ua = ...' line} {post.log: wake_us = 'nan' is not a finite number} {post.log: 'wake_us' printed 2 times (0.7, 0.8)}}

test read-run-5 {a log without the step or the analysis time fails} -body {
    set out [waveforms::folder read_run_log]
    set no_step [write_run $out compression no_step "" {"Total analysis time (seconds) = 9"} {"p1db_dbm = 14"}]
    set no_time [write_run $out compression no_time 5e-12 {} {"p1db_dbm = 14"}]
    set bad_time [write_run $out compression bad_time 5e-12 {"Total analysis time (seconds) = soon"} {"p1db_dbm = 14"}]
    lmap folder [list $no_step $no_time $bad_time] {
        regsub {^.*/} [waveforms::failure {convergence::read_run $folder {p1db_dbm}}] {}
    }
} -result {{run.log: no 'tran_step = ...' line} {run.log: no 'Total analysis time' line} {run.log: analysis time 'soon' is not a number of seconds}}

test read-run-6 {a missing post log fails} -body {
    set out [compression_runs read_run_no_post]
    set folder [file join $out compression spec compression ss_cold_tran_step_5p]
    file delete $folder/post.log
    regsub {^.*/} [waveforms::failure {convergence::read_run $folder {p1db_dbm}}] {}
} -result {post.log is missing}

# Pairing and differences

test pair-1 {the larger step is the normal one, in either order} -body {
    set coarse [run {x 1.0} 20e-12 10]
    set fine [run {x 2.0} 5e-12 40]
    list [lmap run [convergence::pair [list $coarse $fine]] {dict get $run figures}] \
        [lmap run [convergence::pair [list $fine $coarse]] {dict get $run figures}]
} -result {{{x 1.0} {x 2.0}} {{x 1.0} {x 2.0}}}

test pair-2 {steps not a factor of 4 apart, or a run short, fail} -body {
    list [waveforms::failure {convergence::pair [list [run {x 1} 20e-12 1] [run {x 1} 10e-12 1]]}] \
        [waveforms::failure {convergence::pair [list [run {x 1} 20e-12 1]]}]
} -result {{steps 20p and 10p are not a factor of 4 apart} {expected two runs, one at the deck's step and one at a quarter of it, found 1}}

test rows-1 {the difference is the normal step's value less the quarter step's, either sign} -body {
    lassign [convergence::rows function [run {rms_phase_error_deg 0.88} 20e-12 300] [run {rms_phase_error_deg 0.46} 5e-12 1200]] high cpu
    lassign [convergence::rows function [run {rms_phase_error_deg 0.46} 20e-12 300] [run {rms_phase_error_deg 0.88} 5e-12 1200]] low
    list $high $low $cpu
} -result {{{function rms_phase_error_deg {20 ps} 0.88 {5 ps} 0.46 +0.42}} {{function rms_phase_error_deg {20 ps} 0.46 {5 ps} 0.88 -0.42}} {function {20 ps} 300 {5 ps} 1200 4.00}}

test bench-runs-1 {runs are found at the asked corner only} -body {
    set out [wake_runs bench_runs]
    list [llength [convergence::bench_runs $out wake ss_cold]] \
        [regsub {under .*$} [waveforms::failure {convergence::bench_runs $out wake tt}] {under}]
} -result {2 {no run folder at tt under}}

# Whole script on finished runs

test table-1 {the table of finished runs, and its file} -body {
    set out [compression_runs table]
    lassign [run_script --table --out $out compression] status output
    set channel [open $out/table.rst r]
    set written [read $channel]
    close $channel
    list $status \
        [regexp -line {^compression\s+p1db_dbm\s+20 ps\s+14.637\s+5 ps\s+14.955\s+-0.318$} $output] \
        [regexp -line {^compression\s+switch_forward_v\s+20 ps\s+0.29\s+5 ps\s+0.2894\s+\+0.0006$} $output] \
        [regexp -line {^compression 20 ps\s+42\s+5 ps\s+117\s+2.79$} $output] \
        [string match "*p1db_dbm *20 ps*" $written]
} -result {0 1 1 1 1}

test table-2 {a garbled quarter-step log fails the script} -body {
    set out [compression_runs table_garbled {"p1db_dbm = 14.9.5"}]
    lassign [run_script --table --out $out compression] status output
    list $status [string match "*convergence: FAIL*compression: *post.log: p1db_dbm = '14.9.5' is not a finite number*" $output]
} -result {1 1}

test table-4 {a quarter-step run that prints no forward switch voltage fails the script} -body {
    set out [compression_runs table_no_forward {"p1db_dbm = 14.955"}]
    lassign [run_script --table --out $out compression] status output
    list $status [string match "*convergence: FAIL*compression: *run.log: no 'switch_forward_v = ...' line*" $output]
} -result {1 1}

test table-3 {an unknown bench is refused} -body {
    lassign [run_script --table sparam] status output
    list $status [string match "*no transient bench 'sparam'*" $output]
} -result {2 1}

waveforms::cleanup
cleanupTests
