# Sequencer synthesis to sky130_fd_sc_hd

set root [file normalize [file join [file dirname [info script]] ..]]
set out_dir [file join $root build sequencer]
set netlist [file join $out_dir sequencer.v]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "synth_sequencer: PDK_ROOT is not set"
    exit 1
}
set cells_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set kit_flow_dir [file join $::env(PDK_ROOT) sky130A libs.tech openlane sky130_fd_sc_hd]
set liberty [file join $cells_dir lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set latch_map [file join $kit_flow_dir latch_map.v]
set exclude_list [file join $kit_flow_dir drc_exclude.cells]

foreach required [list $liberty $latch_map $exclude_list] {
    if {![file readable $required]} {
        puts stderr "synth_sequencer: cannot read $required"
        exit 1
    }
}

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
file mkdir $out_dir

# Build the dont-use options from the kit's exclusion list
set dont_use {}
set handle [open $exclude_list]
foreach line [split [read $handle] \n] {
    set cell [string trim $line]
    if {$cell ne "" && ![string match #* $cell]} {
        lappend dont_use -dont_use $cell
    }
}
close $handle

# List the objects matched by a selection
proc selection {pattern} {
    set listing /tmp/synth_sequencer_[pid].txt
    yosys tee -q -o $listing select -list {*}$pattern
    set handle [open $listing]
    set objects [split [string trim [read $handle]] \n]
    close $handle
    file delete $listing
    return [lsearch -all -inline -not $objects {}]
}

puts "synth_sequencer: reading RTL"
yosys read_liberty -lib -overwrite -setattr blackbox $liberty
yosys read_slang [file join $root rtl sequencer.sv] --top sequencer
yosys hierarchy -check -top sequencer

puts "synth_sequencer: generic synthesis"
yosys synth -top sequencer -flatten

puts "synth_sequencer: mapping to sky130_fd_sc_hd"
yosys techmap -map $latch_map
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean -purge

# Drive constants from tie cells
yosys setundef -zero
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Give the spare output of every tie cell a net of its own, because the SPICE
# conversion rejects unconnected pins
set spare 0
foreach cell [selection {t:sky130_fd_sc_hd__conb_1}] {
    foreach port {HI LO} {
        set wires [selection [list $cell %x:+\[$port\] $cell %d]]
        if {[llength $wires] == 0} {
            set name tie_spare_$spare
            incr spare
            yosys add -wire $name 1
            yosys connect -port [lindex [split $cell /] end] $port $name
        }
    }
}

# Replace port-to-port assignments with buffers
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X

yosys check -assert
yosys tee -o [file join $out_dir synth_stat.txt] stat -liberty $liberty

puts "synth_sequencer: writing $netlist"
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
