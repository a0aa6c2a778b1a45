# Hand-made macro LEFs of the supply-reach tests

namespace eval supply_lefs {
    # pins as net, layer and rectangle; obstructions as layer and rectangles
    variable stripes {vdd met4 {20 5 22 45} vss met4 {40 5 42 45}}
    variable open_obstructions {
        met1 {{0 0 100 80}}
        met2 {{0 0 100 80}}
        met3 {{0 0 100 80}}
        met4 {{0 50 100 80} {50 0 100 50}}
        met5 {{0 50 100 80}}
    }
    variable cases {
        supply_stripes {pins stripes obstructions open}
        supply_short {pins {vdd met4 {20 5 22 24.8} vss met4 {40 5 42 24.8}} obstructions open}
        supply_fingers {pins {vdd met3 {20 5 22 45} vss met3 {40 5 42 45}} obstructions {
            met1 {{0 0 100 80}}
            met2 {{0 0 100 80}}
            met3 {{0 50 100 80} {50 0 100 50}}
            met4 {{0 50 100 80} {50 0 100 50}}
            met5 {{0 50 100 80}}
        }}
        supply_corner {pins {vdd met3 {3.75 0 4.25 29.75} vss met2 {5.3 0 5.7 30.86}} obstructions {
            met1 {{6 0 100 80}}
            met2 {{6 0 100 80} {5.3 31.14 100 80}}
            met3 {{1.215 30.15 100 80} {1.215 2.25 3.35 30.15} {4.65 2.25 100 30.15}}
            met4 {{1.235 0 100 80}}
            met5 {{4.075 24.24 100 80}}
        }}
        supply_no_vss {pins {vdd met4 {20 5 22 45}} obstructions open}
    }
}

# Return the LEF text of a block with the given pins and obstructions
proc supply_lefs::text {name pins obstructions} {
    set lines [list "VERSION 5.7 ;" {BUSBITCHARS "[]" ;} {DIVIDERCHAR "/" ;} "MACRO $name" "  CLASS BLOCK ;" \
        "  FOREIGN $name ;" "  ORIGIN 0.000 0.000 ;" "  SIZE 100.000 BY 80.000 ;"]
    foreach {net layer rect} $pins {
        set use [expr {$net eq "vdd" ? "POWER" : "GROUND"}]
        lappend lines "  PIN $net" "    DIRECTION INOUT ;" "    USE $use ;" "    PORT" "      LAYER $layer ;" \
            "        RECT [rect $rect] ;" "    END" "  END $net"
    }
    lappend lines "  OBS"
    foreach {layer rects} $obstructions {
        lappend lines "      LAYER $layer ;"
        foreach rect $rects {
            lappend lines "        RECT [rect $rect] ;"
        }
    }
    lappend lines "  END" "END $name" "END LIBRARY"
    join $lines \n
}

proc supply_lefs::rect {values} {
    join [lmap value $values {format %.3f $value}] " "
}

# Write every case into a folder and return the folder
# supply_garbled has a size that is not a number and stops after its first pin.
proc supply_lefs::write {folder} {
    variable stripes
    variable open_obstructions
    variable cases
    file mkdir $folder
    dict for {name case} $cases {
        set pins [dict get $case pins]
        if {$pins eq "stripes"} {
            set pins $stripes
        }
        set obstructions [dict get $case obstructions]
        if {$obstructions eq "open"} {
            set obstructions $open_obstructions
        }
        write_file [file join $folder $name.lef] [text $name $pins $obstructions]
    }
    write_file [file join $folder supply_garbled.lef] [join [list "VERSION 5.7 ;" {BUSBITCHARS "[]" ;} \
        {DIVIDERCHAR "/" ;} "MACRO supply_garbled" "  CLASS BLOCK ;" "  SIZE 100.000 BY 8O.000 ;" "  PIN vdd" \
        "    USE POWER ;" "    PORT" "      LAYER met4 ;" "        RECT 20.000 5.000 22.000 45.000 ;" "    END" \
        "  END vdd" "END supply_garbled" "END LIBRARY"] \n]
    return $folder
}

proc supply_lefs::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}
