#!/usr/bin/env tclsh
# flow/phys/layout.tcl -- run the Magic generator (layout/gen.tcl, the
# library) on the block's layout parameters (blocks/<block>/layout.tcl).
# usage: tclsh flow/phys/layout.tcl ?-block NAME? ?--fault KNOB? ?--out DIR? ?--lib DIR?
#   (default build/<block>/layout).  Writes DIR/<cell>.gds (.mag).
#   --lib: the generator library's folder (default layout/; a patched copy
#   plants a generator bug: flow/faults.tcl, source rewire)
# Prints PASS with the bounding box and area (limit 0.015 mm^2), else FAIL.
source [file join [file dirname [info script]] .. common.tcl]
set root $ix::root
set o [ix::opts [list --fault none --out [ix::bld layout] --lib [file join $root layout]] \
    "tclsh flow/phys/layout.tcl ?-block NAME? ?--fault KNOB? ?--out DIR? ?--lib DIR?"]
set fault [dict get $o --fault]; set out [dict get $o --out]
if {![file exists [ix::bpath layout.tcl]]} { ix::die "block $ix::block has no layout parameters ([ix::bpath layout.tcl])" }
file mkdir $out
set ::env(IX_BLOCK_DIR) [ix::bpath]
set ::env(IX_FAULT) $fault
set ::env(IX_OUT) [file normalize $out]
set log [ix::run_magic [file join [dict get $o --lib] gen.tcl] [file join $out layout.log]]
if {[regexp -line {^FAIL .*$} $log line]} { ix::die "generator: [string range $line 5 end]" }
if {![regexp {BBOX_UM (\S+) (\S+) (\S+) (\S+)} $log -> x1 y1 x2 y2]} {
    ix::die "generator did not finish, see [file join $out layout.log]"
}
set gds [file join $out [ix::b subckt].gds]
if {![file exists $gds]} { ix::die "no GDS written" }
set area [expr {($x2-$x1)*($y2-$y1)*1e-6}]
set msg [format "bbox %.2f x %.2f um, area %.5f mm^2 (fault %s)" [expr {$x2-$x1}] [expr {$y2-$y1}] $area $fault]
# the area row of the spec table is held by flow/check.tcl from this file
set f [open [file join $out results.tsv] w]
puts $f [join [list layout - - area_mm2 $area] \t]
close $f
if {$area > 0.015} { ix::die "area over 0.015 mm^2: $msg" }
puts "PASS layout $ix::block $msg -> $gds"
