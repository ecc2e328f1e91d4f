#!/usr/bin/env tclsh
# flow/wellcheck.tcl GDS -- guard-ring / n-well check (KLayout, flow/wellcheck.py).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lib.tcl]
lassign $argv gds
if {$gds eq "" || ![file exists $gds]} { fail "usage: wellcheck.tcl GDS (missing)" }
catch {exec klayout -b -rd gds=[file normalize $gds] -rd cell=ixsteer \
    -r [file join $root flow wellcheck.py] 2>@1} out
set fl [regexp -all -inline -line {^WELL_FAIL .*$} $out]
if {[llength $fl]} { fail "wellcheck: [join [lmap l $fl {string range $l 10 end}] {; }]" }
if {![regexp -line {^WELL_OK (.*)$} $out -> msg]} { fail "wellcheck did not run: $out" }
puts "PASS wellcheck $msg"
