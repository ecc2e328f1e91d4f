#!/usr/bin/env tclsh
# flow/lef.tcl GDS ?--update? -- write the LEF abstract with Magic "lef write"
# and compare it with the committed views/ixsteer.lef (--update copies it).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lib.tcl]
lassign $argv gds upd
if {$gds eq "" || ![file exists $gds]} { fail "usage: lef.tcl GDS ?--update? (GDS missing)" }
set gds [file normalize $gds]
set dir [file join [file dirname $gds] lef]; file mkdir $dir
set ::env(IX_GDS) $gds; set ::env(IX_CELL) ixsteer
set cwd [pwd]; cd $dir; file delete -force ixsteer.lef
set out [run_magic [file join $root flow magic_lef.tcl] [file join $dir lef.log]]
cd $cwd
set new [file join $dir ixsteer.lef]
if {![string match *LEF_DONE* $out] || ![file exists $new]} { fail "lef write failed (see $dir/lef.log)" }
set ref [file join $root views ixsteer.lef]
if {$upd eq "--update"} { file copy -force $new $ref; puts "PASS LEF written to $ref"; exit 0 }
if {![file exists $ref]} { fail "no committed $ref (run with --update once)" }
proc rd {f} { set h [open $f]; set t [read $h]; close $h; return $t }
if {[rd $new] ne [rd $ref]} {
    catch {exec diff $ref $new} d
    fail "LEF differs from views/ixsteer.lef:\n[join [lrange [split $d \n] 0 20] \n]"
}
puts "PASS LEF matches views/ixsteer.lef"
