# Reach of the chip supply grid on hand-made macros

package require tcltest 2.5
namespace import tcltest::*
configure -verbose {body pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow supply_reach_run.tcl]
source [file join $here cases waveforms.tcl]
source [file join $here cases supply_lefs.tcl]

# Write the hand-made LEFs into scratch
set cases [supply_lefs::write [waveforms::folder supply_reach_cases]]

proc case {name} {
    file join $::cases $name
}

# Run the floorplan test on one LEF, returning its verdict and offset lines
proc reach {lef} {
    set output [supply_reach_run::run $lef [file join [waveforms::folder supply_reach] run.log]]
    list [dict get $output verdict] [dict get $output message] [dict get $output rows]
}

# Write a case LEF into scratch, edited by a string map
proc edited {name map} {
    set handle [open [case supply_stripes.lef]]
    set text [string map $map [read $handle]]
    close $handle
    set path [file join [waveforms::folder supply_reach_edited] $name.lef]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# Known answers
#
# Each copy's origin sits at y = 40 um plus its offset. The stock grid centres its
# VSS straps at y = 23.6 + 27.2 k um and its VDD straps 13.6 um above them. pdngen
# sets a via only where at least about 1.42 um of a 1.6 um strap lies on a stripe
# (the cut and its metal4 enclosure), so these cases keep every partial overlap
# under 1.3 um.

test stripes-1 {40 um stripes of each net take one or two vias at every offset} -body {
    reach [case supply_stripes.lef]
} -result {PASS supply_stripes {0.00 {vdd 1 vss 2} 3.40 {vdd 1 vss 2} 6.80 {vdd 1 vss 1} 10.20 {vdd 2 vss 1} 13.60 {vdd 2 vss 1} 17.00 {vdd 2 vss 1} 20.40 {vdd 1 vss 1} 23.80 {vdd 1 vss 2} 1.30 {vdd 1 vss 2} 27.20 {vdd 1 vss 2}}}

test stripes-2 {a second vss stripe doubles the vss vias} -body {
    set path [edited supply_twice {"        RECT 40.000 5.000 42.000 45.000 ;" "        RECT 40.000 5.000 42.000 45.000 ;\n        RECT 30.000 5.000 32.000 45.000 ;"}]
    lindex [reach $path] 2
} -result {0.00 {vdd 1 vss 4} 3.40 {vdd 1 vss 4} 6.80 {vdd 1 vss 2} 10.20 {vdd 2 vss 2} 13.60 {vdd 2 vss 2} 17.00 {vdd 2 vss 2} 20.40 {vdd 1 vss 2} 23.80 {vdd 1 vss 4} 1.30 {vdd 1 vss 4} 27.20 {vdd 1 vss 4}}

test stripes-3 {stripes of the least size, 1.6 um wide and 28.8 um tall, take one via a net} -body {
    set path [edited supply_least {"20.000 5.000 22.000 45.000" "20.000 5.000 21.600 33.800"
        "40.000 5.000 42.000 45.000" "40.000 5.000 41.600 33.800"}]
    reach $path
} -result {PASS supply_stripes {0.00 {vdd 1 vss 1} 3.40 {vdd 1 vss 1} 6.80 {vdd 1 vss 1} 10.20 {vdd 1 vss 1} 13.60 {vdd 1 vss 1} 17.00 {vdd 1 vss 1} 20.40 {vdd 1 vss 1} 23.80 {vdd 1 vss 1} 1.30 {vdd 1 vss 1} 27.20 {vdd 1 vss 1}}}

test short-1 {19.8 um stripes, shorter than a pitch and a strap, miss at some offsets} -body {
    reach [case supply_short.lef]
} -result {FAIL {7 of 20 pin placements get no via from metal5} {0.00 {vdd 0 vss 1} 3.40 {vdd 1 vss 1} 6.80 {vdd 1 vss 0} 10.20 {vdd 1 vss 0} 13.60 {vdd 1 vss 0} 17.00 {vdd 1 vss 1} 20.40 {vdd 0 vss 1} 23.80 {vdd 0 vss 1} 1.30 {vdd 1 vss 1} 27.20 {vdd 0 vss 1}}}

# Pins the grid can't reach

test fingers-1 {metal3 fingers under open metal5 take no via} -body {
    reach [case supply_fingers.lef]
} -result {FAIL {20 of 20 pin placements get no via from metal5} {0.00 {vdd 0 vss 0} 3.40 {vdd 0 vss 0} 6.80 {vdd 0 vss 0} 10.20 {vdd 0 vss 0} 13.60 {vdd 0 vss 0} 17.00 {vdd 0 vss 0} 20.40 {vdd 0 vss 0} 23.80 {vdd 0 vss 0} 1.30 {vdd 0 vss 0} 27.20 {vdd 0 vss 0}}}

test corner-1 {corner fingers on metal3 and metal2 under one metal5 box stop pdngen} -body {
    reach [case supply_corner.lef]
} -result {FAIL {pdngen stopped (PDN-0006)} {}}

# Missing and garbled LEFs

test missing-1 {a LEF without its vss pin fails} -body {
    reach [case supply_no_vss.lef]
} -result {FAIL {macro supply_no_vss has no pin vss} {}}

test missing-2 {a LEF file that is not there fails} -body {
    reach [case supply_none.lef]
} -returnCodes error -match glob -result {LEF */supply_none.lef is missing}

test missing-3 {a vdd pin without shapes fails} -body {
    set path [edited supply_bare {"      LAYER met4 ;\n        RECT 20.000 5.000 22.000 45.000 ;\n" ""}]
    lrange [reach $path] 0 1
} -result {FAIL {pin vdd of macro supply_stripes has no shapes}}

test garbled-1 {a LEF the reader rejects fails} -body {
    lrange [reach [case supply_garbled.lef]] 0 1
} -match glob -result {FAIL {LEF */supply_garbled.lef can't be read (ODB-0292)}}

test garbled-2 {a LEF cut short inside its obstructions fails} -body {
    set path [edited supply_cut {"      LAYER met5 ;\n        RECT 0.000 50.000 100.000 80.000 ;\n  END\nEND supply_stripes\nEND LIBRARY\n" ""}]
    lrange [reach $path] 0 1
} -match glob -result {FAIL {LEF */supply_cut.lef can't be read (ODB-0292)}}

test garbled-3 {a LEF of a core cell rather than a block fails} -body {
    set path [edited supply_core {"CLASS BLOCK" "CLASS CORE"}]
    lrange [reach $path] 0 1
} -result {FAIL {macro supply_stripes is not of CLASS BLOCK}}

test garbled-4 {a LEF of two macros fails} -body {
    set path [edited supply_two {"END LIBRARY" "MACRO supply_other\n  CLASS BLOCK ;\n  SIZE 10 BY 10 ;\nEND supply_other\nEND LIBRARY"}]
    lrange [reach $path] 0 1
} -match glob -result {FAIL {LEF */supply_two.lef holds 2 macros, expected exactly one}}

# Settings

test setting-1 {a flow folder without the platform fails} -body {
    set saved $::env(FLOW_HOME)
    set ::env(FLOW_HOME) [waveforms::folder nokit]
    set status [catch {reach [case supply_stripes.lef]} result]
    set ::env(FLOW_HOME) $saved
    list $status [lrange $result 0 1]
} -match glob -result {0 {FAIL {*/nokit/platforms/sky130hd/pdn.tcl is missing}}}

test make-1 {the make target stops on a macro LEF that has not been drawn} -body {
    set status [catch {exec make -s -C [file dirname $here] supply-reach \
        MACRO_LEFS=build/layout/supply_none.lef 2>@1} result]
    list $status [lindex [split $result \n] 0]
} -result {1 {build/layout/supply_none.lef is missing: draw the macro first (make layout)}}

# Reading the output

proc output {lines} {
    supply_reach_run::read_output [join $lines \n]
}

set good {
    "supply reach: placing supply_stripes at 2 offsets"
    "offset 0.00 um vdd 1 vss 2"
    "offset 3.40 um vdd 1 vss 2"
    "supply reach PASS: supply_stripes"
}

test read-1 {a passing run reads back} -body {
    set result [supply_reach_run::judge [output $good] 0]
    list [dict get $result verdict] [dict get $result rows]
} -result {PASS {0.00 {vdd 1 vss 2} 3.40 {vdd 1 vss 2}}}

test read-2 {an offset line with a count that is not a number fails} -body {
    output [lreplace $good 1 1 "offset 0.00 um vdd l vss 2"]
} -returnCodes error -result {can't read 'offset 0.00 um vdd l vss 2'}

test read-3 {an offset line without its vss count fails} -body {
    output [lreplace $good 1 1 "offset 0.00 um vdd 1"]
} -returnCodes error -result {can't read 'offset 0.00 um vdd 1'}

test read-4 {an offset given twice fails} -body {
    output [lreplace $good 2 2 "offset 0.00 um vdd 1 vss 2"]
} -returnCodes error -result {offset 0.00 appears twice}

test read-5 {a verdict line of another form fails} -body {
    output [lreplace $good 3 3 "supply reach PASSED"]
} -returnCodes error -result {can't read 'supply reach PASSED'}

test read-6 {two verdicts fail} -body {
    output [linsert $good end "supply reach FAIL: late"]
} -returnCodes error -result {the run gives two verdicts}

test judge-1 {a run that stops without a verdict fails} -body {
    supply_reach_run::judge [output [lrange $good 0 1]] 1
} -returnCodes error -result {the run stopped without a verdict (exit status 1)}

test judge-2 {a pass with a non-zero exit status fails} -body {
    supply_reach_run::judge [output $good] 1
} -returnCodes error -result {the run passed with exit status 1}

test judge-3 {a failure with exit status 0 fails} -body {
    supply_reach_run::judge [output [lreplace $good 3 3 "supply reach FAIL: no via"]] 0
} -returnCodes error -result {the run failed with exit status 0}

test judge-4 {a pass with an offset line missing fails} -body {
    supply_reach_run::judge [output [lreplace $good 2 2]] 0
} -returnCodes error -result {the run gave 1 offset lines for 2 offsets}

test judge-5 {a pass with a zero count fails} -body {
    supply_reach_run::judge [output [lreplace $good 2 2 "offset 3.40 um vdd 1 vss 0"]] 0
} -returnCodes error -result {the run passed with no via to vss at offset 3.40}

test judge-6 {a failing run is returned with its message} -body {
    dict get [supply_reach_run::judge [output [lreplace $good 3 3 "supply reach FAIL: no via"]] 1] message
} -result {no via}

waveforms::cleanup
cleanupTests
