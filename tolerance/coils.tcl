# Coil tolerance figures

namespace eval coils {
    # modified Wheeler coefficients of a square spiral
    variable k1 2.34
    variable k2 2.75
    variable mu0 [expr {4e-7 * acos(-1)}]
}

proc coils::fail {message} {
    return -code error -errorcode {COILS FAIL} $message
}

# Read a file's lines, failing when it is missing
proc coils::read_lines {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    split [string trim $text] \n
}

# Read the coil values of a circuit file's .param lines, in H
proc coils::read_values {path names} {
    set values [dict create]
    foreach line [read_lines $path] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> body]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $body] {
            if {$name in $names} {
                dict set values $name [to_henry $value "$name in $path"]
            }
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "$path sets no coil $name"
        }
    }
    return $values
}

# Convert a SPICE value in nH or H to H
proc coils::to_henry {text what} {
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)n$} $text -> number]} {
        return [expr {$number * 1e-9}]
    }
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    fail "$what: value $text is not a number of henries"
}

# Read one run's values.csv as a dictionary of row, then where, to value
proc coils::read_values_csv {path} {
    set lines [read_lines $path]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path: cannot read line '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            fail "$path: row $row at $where has no number ($value)"
        }
        dict set table $row $where $value
    }
    return $table
}

# Read the status column of a run's table.md, one entry a row
proc coils::read_statuses {path} {
    set lines [read_lines $path]
    if {![string match "| Row | Limit |*| Status |" [lindex $lines 0]]} {
        fail "$path: unexpected header '[lindex $lines 0]'"
    }
    set statuses {}
    foreach line [lrange $lines 2 end] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "$path: cannot read line '$line'"
        }
        lappend statuses [lindex $cells 0] [lindex $cells 7]
    }
    if {![llength $statuses]} {
        fail "$path holds no row"
    }
    return $statuses
}

# Return a row's value at a corner of a run that set at most one value
proc coils::figure {table row corner} {
    if {![dict exists $table $row]} {
        fail "no row $row"
    }
    set found {}
    dict for {where value} [dict get $table $row] {
        if {[lindex $where 0] eq $corner} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        fail "[llength $found] values of $row at $corner, expected one"
    }
    lindex $found 0
}

# Inductance of a square spiral from the modified Wheeler expression, in H
# Lengths are in um. The inner diameter follows from the turns, width and spacing.
proc coils::wheeler {turns outer width spacing} {
    variable k1
    variable k2
    variable mu0
    set inner [expr {$outer - 2.0 * $turns * $width - 2.0 * ($turns - 1) * $spacing}]
    if {!($inner > 0.0)} {
        fail "a spiral of $turns turns of $width um fills an outer diameter of $outer um"
    }
    set average [expr {($outer + $inner) / 2.0}]
    set fill [expr {($outer - $inner) / ($outer + $inner)}]
    expr {$k1 * $mu0 * $turns * $turns * $average * 1e-6 / (1.0 + $k2 * $fill)}
}

# Outer diameter in um of the smallest square spiral that reaches an inductance
# Each whole or half turn count up to max_turns is tried, and a spiral must keep its inner diameter
# at least min_hollow of its outer one, because turns near the centre add loss and little inductance.
proc coils::footprint {inductance width spacing {max_turns 5} {min_hollow 0.4}} {
    if {!($inductance > 0.0)} {
        fail "inductance $inductance H is not positive"
    }
    set best {}
    for {set half_turns 2} {$half_turns <= 2 * $max_turns} {incr half_turns} {
        set turns [expr {$half_turns / 2.0}]
        set pitch [expr {2.0 * $turns * $width + 2.0 * ($turns - 1) * $spacing}]
        set low [expr {$pitch / (1.0 - $min_hollow)}]
        if {[wheeler $turns $low $width $spacing] > $inductance} {
            continue
        }

        # Bisect the outer diameter
        set high [expr {$low * 2.0}]
        while {[wheeler $turns $high $width $spacing] < $inductance} {
            set high [expr {$high * 2.0}]
        }
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[wheeler $turns $middle $width $spacing] < $inductance} {
                set low $middle
            } else {
                set high $middle
            }
        }
        if {$best eq "" || $high < [lindex $best 1]} {
            set best [list $turns $high]
        }
    }
    if {$best eq ""} {
        fail "no spiral of up to $max_turns turns reaches $inductance H"
    }
    return $best
}
