#!/usr/bin/env tclsh
# flow/phys/png.tcl GDS PNG -- render the layout with the kit's KLayout layer colours.
source [file join [file dirname [info script]] .. common.tcl]
set root $ix::root
lassign [lindex [ix::posargs "tclsh flow/phys/png.tcl GDS PNG" 2 2] 1] gds png
if {![file exists $gds]} { ix::die "no GDS $gds" }
set lyp [file join [ix::kit] libs.tech klayout tech sky130A.lyp]
if {![file exists $lyp]} { set lyp "" }
catch {exec klayout -zz -rd gds=[file normalize $gds] -rd png=[file normalize $png] -rd lyp=$lyp \
    -r [ix::tool png.py] 2>@1} out
if {![string match *PNG_DONE* $out] || ![file exists $png]} { ix::die "png: $out" }
puts "PASS png $png"
