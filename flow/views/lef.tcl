#!/usr/bin/env tclsh
# flow/views/lef.tcl GDS ?--update? -- write the LEF abstract with Magic "lef write"
# and compare it with the committed blocks/<block>/views/<cell>.lef (--update
# copies it, making the views folder of a new block).
source [file join [file dirname [info script]] .. common.tcl]
set root $ix::root
lassign [ix::posargs "tclsh flow/views/lef.tcl GDS ?--update?" 1 1 --update] fl pos
set gds [lindex $pos 0]; set upd [expr {[dict get $fl --update] ? "--update" : ""}]
if {![file exists $gds]} { ix::die "no GDS $gds" }
set gds [file normalize $gds]
set dir [file join [file dirname $gds] lef]; file mkdir $dir
set ::env(IX_GDS) $gds; set ::env(IX_CELL) [ix::b subckt]
set cwd [pwd]; cd $dir; file delete -force [ix::b subckt].lef
set out [ix::run_magic [ix::tool magic_lef.tcl] [file join $dir lef.log]]
cd $cwd
set new [file join $dir [ix::b subckt].lef]
if {![string match *LEF_DONE* $out] || ![file exists $new]} { ix::die "lef write failed (see $dir/lef.log)" }
set ref [ix::bpath views [ix::b subckt].lef]
if {$upd eq "--update"} { file mkdir [file dirname $ref]; file copy -force $new $ref; puts "PASS LEF written to $ref"; exit 0 }
if {![file exists $ref]} { ix::die "no committed $ref (run with --update once)" }
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
if {[rd $new] ne [rd $ref]} {
    catch {exec diff $ref $new} d
    ix::die "LEF differs from $ref:\n[join [lrange [split $d \n] 0 20] \n]"
}
puts "PASS LEF matches $ref"
