#!/usr/bin/env tclsh
# flow/wellcheck.tcl GDS ?CELL? -- guard-ring / n-well check (KLayout,
# flow/wellcheck.py); CELL defaults to ixsteer.
source [file join [file dirname [info script]] common.tcl]
set root $ix::root
lassign [lindex [ix::posargs "tclsh flow/wellcheck.tcl GDS ?CELL?" 1 2] 1] gds cell
if {$cell eq ""} { set cell ixsteer }
if {![file exists $gds]} { ix::die "no GDS $gds" }
catch {exec klayout -b -rd gds=[file normalize $gds] -rd cell=$cell \
    -r [file join $root flow wellcheck.py] 2>@1} out
set fl [regexp -all -inline -line {^WELL_FAIL .*$} $out]
if {[llength $fl]} { ix::die "[join [lmap l $fl {string range $l 10 end}] {; }]" }
if {![regexp -line {^WELL_OK (.*)$} $out -> msg]} { ix::die "KLayout wellcheck.py did not run: [lindex [split [string trim $out] \n] end]" }
puts "PASS wellcheck $msg"
