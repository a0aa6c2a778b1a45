# Switch list of the compression decks against the schematics

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Return the nfet instances of a schematic as name, drain, gate, source, body
proc nfets {path} {
    set devices {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8\s} $line -> name d g s b]} {
            dict set devices $name [list $d $g $s $b]
        }
    }
    return $devices
}

# Return the switch lines of a list file as name, drain, source, gate, p-well
proc switches {path} {
    set devices {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^echo switch (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> name d s g b dnw]} {
            dict set devices $name [list $d $s $g $b]
        }
    }
    return $devices
}

# Return the ports of a cell's subcircuit
proc ports {path} {
    set text [string map {"\n+" " "} [read_text $path]]
    regexp -line {^\.subckt \S+ (.*)$} $text -> ports
    return $ports
}

# Check that every nfet of a cell is listed with its own nets
# Nets inside the cell must be named through the instance. Port nets take the names of the level
# above, so only their presence is checked.
proc covered {cell prefix instance list} {
    set path [file join $::root circuits $cell.spice]
    set ports [ports $path]
    set listed [switches $list]
    set missing {}
    dict for {name nets} [nfets $path] {
        lassign $nets d g s b
        set key ${prefix}_[string range $name 1 end]
        if {![dict exists $listed $key]} {
            lappend missing "$key not listed"
            continue
        }
        lassign [dict get $listed $key] ld ls lg
        foreach {inner outer} [list $d $ld $s $ls $g $lg] {
            if {$inner ni $ports && $outer ne "$instance.$inner"} {
                lappend missing "$key terminal $outer is not $instance.$inner"
            }
        }
    }
    return $missing
}

test cores_listed {every nfet of both cores is a listed switch} -body {
    concat [covered hplp45 u45 xblock.xu45 [file join $root benches switches.inc]] \
        [covered hplp90 u90 xblock.xu90 [file join $root benches switches.inc]]
} -result {}

test swap_listed {every nfet of the swap is a listed switch} -body {
    covered cross180 s180 xs180.xswap [file join $root benches switches3.inc]
} -result {}

test counts {the lists hold 16 core and 8 swap devices} -body {
    list [dict size [switches [file join $root benches switches.inc]]] \
        [dict size [switches [file join $root benches switches3.inc]]]
} -result {16 8}

test missing_device_fails {a list without one device is caught} -body {
    set path [makeFile {} switches_short.inc]
    set text [read_text [file join $root benches switches.inc]]
    set handle [open $path w]
    puts $handle [regsub -line {^echo switch u90_sp2_n .*$} $text {}]
    close $handle
    covered hplp90 u90 xblock.xu90 $path
} -cleanup {
    removeFile switches_short.inc
} -result {{u90_sp2_n not listed}}

test wrong_gate_fails {a device listed with another device's gate is caught} -body {
    set path [makeFile {} switches_gate.inc]
    set text [read_text [file join $root benches switches.inc]]
    set handle [open $path w]
    puts $handle [string map {"xblock.xu45.t_p xblock.xu45.gs1_p" "xblock.xu45.t_p xblock.xu45.gs2_p"} $text]
    close $handle
    covered hplp45 u45 xblock.xu45 $path
} -cleanup {
    removeFile switches_gate.inc
} -result {{u45_ss1_p terminal xblock.xu45.gs2_p is not xblock.xu45.gs1_p}}

cleanupTests
