#!/usr/bin/env tclsh
# flow/phys/wellcheck.tcl GDS -- guard-ring / n-well check (KLayout, flow/phys/wellcheck.py).
source [file join [file dirname [info script]] .. common.tcl]
set root $ix::root
set gds [lindex [ix::posargs "tclsh flow/phys/wellcheck.tcl GDS" 1 1] 1 0]
if {![file exists $gds]} { ix::die "no GDS $gds" }
catch {exec klayout -b -rd gds=[file normalize $gds] -rd cell=[ix::b subckt] \
    -r [ix::tool wellcheck.py] 2>@1} out
set fl [regexp -all -inline -line {^WELL_FAIL .*$} $out]
if {[llength $fl]} { ix::die "[join [lmap l $fl {string range $l 10 end}] {; }]" }
if {![regexp -line {^WELL_OK (.*)$} $out -> msg]} { ix::die "KLayout wellcheck.py did not run: [lindex [split [string trim $out] \n] end]" }
puts "PASS wellcheck $msg"
