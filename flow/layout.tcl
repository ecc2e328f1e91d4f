#!/usr/bin/env tclsh
# flow/layout.tcl -- run the Magic generator (layout/gen.tcl, the library)
# on one block's layout parameters (blocks/<NAME>/layout.tcl).
# usage: tclsh flow/layout.tcl ?--block NAME? ?--fault NAME? ?--out DIR?
#   --block  default ixsteer; --out default build/layout for ixsteer,
#   build/<NAME>/layout for any other block.  Writes DIR/<NAME>.gds (.mag).
# Prints PASS with the bounding box and area (limit 0.015 mm^2), else FAIL.
source [file join [file dirname [info script]] common.tcl]
set root $ix::root
set usage "tclsh flow/layout.tcl ?--block NAME? ?--fault NAME? ?--out DIR?"
set o [ix::opts [list --block ixsteer --fault none --out {}] $usage]
set block [dict get $o --block]; set fault [dict get $o --fault]; set out [dict get $o --out]
set bdir [file join $root blocks $block]
if {![file exists [file join $bdir layout.tcl]]} { ix::usage $usage "no block '$block' (no $bdir/layout.tcl)" }
if {$out eq ""} {
    set out [expr {$block eq "ixsteer" ? [file join $root build layout] : [file join $root build $block layout]}]
}
file mkdir $out
set ::env(IX_BLOCK_DIR) $bdir
set ::env(IX_FAULT) $fault
set ::env(IX_OUT) [file normalize $out]
set log [ix::run_magic [file join $root layout gen.tcl] [file join $out layout.log]]
if {[regexp -line {^FAIL .*$} $log line]} { ix::die "generator: [string range $line 5 end]" }
if {![regexp {BBOX_UM (\S+) (\S+) (\S+) (\S+)} $log -> x1 y1 x2 y2]} {
    ix::die "generator did not finish, see [file join $out layout.log]"
}
set gds [file join $out $block.gds]
if {![file exists $gds]} { ix::die "no GDS written" }
set area [expr {($x2-$x1)*($y2-$y1)*1e-6}]
set msg [format "bbox %.2f x %.2f um, area %.5f mm^2 (fault %s)" [expr {$x2-$x1}] [expr {$y2-$y1}] $area $fault]
# the area row of the spec table is held by flow/check.tcl from this file
set f [open [file join $out results.tsv] w]
puts $f [join [list layout - - area_mm2 $area] \t]
close $f
if {$area > 0.015} { ix::die "area over 0.015 mm^2: $msg" }
puts "PASS layout $block $msg -> $gds"
