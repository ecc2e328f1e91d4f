#!/usr/bin/env tclsh
# flow/png.tcl GDS PNG -- render the layout with the kit's KLayout layer colours.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lib.tcl]
lassign $argv gds png
if {$png eq "" || ![file exists $gds]} { fail "usage: png.tcl GDS PNG" }
set lyp [file join [pdk] libs.tech klayout tech sky130A.lyp]
if {![file exists $lyp]} { set lyp "" }
catch {exec klayout -zz -rd gds=[file normalize $gds] -rd png=[file normalize $png] -rd lyp=$lyp \
    -r [file join $root flow png.py] 2>@1} out
if {![string match *PNG_DONE* $out] || ![file exists $png]} { fail "png: $out" }
puts "PASS png $png"
