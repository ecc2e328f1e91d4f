# gen.tcl -- Magic Tcl driver of the layout generator (headless): sources
# the library (this folder) and the block's parameters and top procedure
# ($IX_BLOCK_DIR/layout.tcl), applies the fault knob, writes the cell.
# Environment: IX_BLOCK_DIR (block folder, required), IX_OUT (output
# directory, required), IX_FAULT (knob name of the block's "knobs"
# parameter, default "none").  Writes $IX_OUT/<cell>.mag and <cell>.gds
# and prints "BBOX_UM x1 y1 x2 y2".
snap internal
set here [file dirname [info script]]
foreach f {param prims map ccmap array su block pins spice dig} { source [file join $here $f.tcl] }
source [file join $env(IX_BLOCK_DIR) layout.tcl]

set fault [expr {[info exists env(IX_FAULT)] ? $env(IX_FAULT) : "none"}]
set knobs [ix::p knobs]
if {![dict exists $knobs $fault]} {
    puts "FAIL unknown fault knob $fault (knobs: [dict keys $knobs])"; exit 1
}
set ix::F [dict get $knobs $fault]
set cell [ix::p cell]

cd $env(IX_OUT)
drc off
file delete -force $cell.mag $cell.gds
load $cell
ix::top
foreach p [ix::f paint] { ix::R {*}$p }
select top cell
set bb [box values]
puts [format "BBOX_UM %.3f %.3f %.3f %.3f" {*}[lmap v $bb {expr {$v/200.0}}]]
save $cell
gds write $cell.gds
quit -noprompt
