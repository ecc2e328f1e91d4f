#!/usr/bin/env tclsh
# flow/phys/pinorder.tcl SCHEM.spice EXTRACTED.spice ?CELL? -- compare the port
# lists of .subckt CELL (default ixsteer) in both files, position by position.
# netgen matches pins by name, so a swapped port order in the extracted
# netlist would pass LVS but break every bench that instantiates it.
# What it cannot see: which strap a label sits on. With the OUTP and OUTN
# labels exchanged in the layout, the extracted port list is still in the
# contract order (the ports' `port make` indices set it), so this check
# passes; LVS catches that fault (netgen: the pins do not correspond, "Top
# level cell failed pin matching") and so does the spec (LSB -9.9 uA, offset
# -31 LSB on the extracted view). flow/faults.tcl: outpn_labels.
source [file join [file dirname [info script]] .. common.tcl]
source [ix::tool ports.tcl]
lassign [lindex [ix::posargs "tclsh flow/phys/pinorder.tcl SCHEM.spice EXTRACTED.spice ?CELL?" 2 3] 1] sch ext cell
if {$cell eq ""} { set cell [ix::b subckt] }
set a [ports::of $sch $cell]
set d [ports::differ $a schematic [ports::of $ext $cell] extracted]
if {[llength $d]} { ix::die [join $d "; "] }
puts "PASS pin order $cell: $a"
