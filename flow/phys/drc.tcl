#!/usr/bin/env tclsh
# flow/phys/drc.tcl GDS ?CELL? -- sign-off DRC on the written GDS.
#  1. Magic, style drc(full), on the cell read back from the GDS;
#  2. KLayout sky130A_mr.drc batch with feol=1 beol=1 offgrid=1
#     (seal=0: no seal ring in a block; floating_met=0; the deck has no
#     density or fill checks).
# PASS only when both totals are 0; otherwise FAIL with counts and rule names.
source [file join [file dirname [info script]] .. common.tcl]
set root $ix::root
lassign [lindex [ix::posargs "tclsh flow/phys/drc.tcl GDS ?CELL?" 1 2] 1] gds cell
if {$cell eq ""} { set cell [ix::b subckt] }
if {![file exists $gds]} { ix::die "no GDS $gds" }
set gds [file normalize $gds]
set dir [file join [file dirname $gds] drc]
file mkdir $dir
set p [ix::kit]

# --- Magic: GDS read-back, then the generated .mag beside it ------------
set ::env(IX_GDS) $gds; set ::env(IX_CELL) $cell
set mag [file join [file dirname $gds] $cell.mag]
if {![file exists $mag]} { ix::die "no $mag beside the GDS (the .mag is checked too)" }
set mtot 0; set mwhy {}
foreach src {gds mag} {
    set ::env(IX_MAG) [expr {$src eq "mag" ? [file rootname $mag] : ""}]
    set cwd [pwd]; cd $dir
    set out [ix::run_magic [ix::tool magic_drc.tcl] [file join $dir magic_drc_$src.log]]
    cd $cwd
    if {![regexp {DRC_TOTAL (\d+)} $out -> n]} { ix::die "Magic DRC ($src) did not report a count (see $dir/magic_drc_$src.log)" }
    set msum 0
    foreach {- k why} [regexp -all -inline -line {^DRC_WHY (\d+) (.*)$} $out] { lappend mwhy "$k x $why ($src)"; incr msum $k }
    # "drc list count total" counts per cell; the error boxes are the finer count
    if {$msum > $n} { set n $msum }
    puts "Magic drc(full) on [expr {$src eq "gds" ? "GDS read-back" : ".mag"}]: $n"
    incr mtot $n
}
set ::env(IX_MAG) ""

# --- KLayout -------------------------------------------------------------
set deck [file join $p libs.tech klayout drc sky130A_mr.drc]
set rpt [file join $dir klayout_drc.lyrdb]
file delete -force $rpt
set st [catch {exec klayout -b -rd input=$gds -rd top_cell=$cell -rd report=$rpt \
    -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=0 -rd floating_met=0 -rd thr=4 \
    -r $deck 2>@1} kout]
set f [open [file join $dir klayout_drc.log] w]; puts $f $kout; close $f
if {![file exists $rpt]} { ix::die "KLayout DRC wrote no report (see $dir/klayout_drc.log)" }
set f [open $rpt]; set x [read $f]; close $f
# count items per category
set ktot 0; array set kc {}
foreach {- c} [regexp -all -inline {<item>.*?<category>'?([^<']*?)'?</category>} $x] {
    incr ktot; incr kc($c)
}
set nitems [regexp -all {<item>} $x]
if {$nitems != $ktot} { ix::die "KLayout report parse mismatch ($nitems items, $ktot parsed)" }
set kwhy {}
foreach c [lsort [array names kc]] { lappend kwhy "$kc($c) x $c" }

puts "Magic drc(full) total, GDS read-back + .mag: $mtot"
foreach w $mwhy { puts "  magic: $w" }
puts "KLayout sky130A_mr.drc: $ktot"
foreach w $kwhy { puts "  klayout: $w" }
if {$mtot != 0 || $ktot != 0} {
    ix::die "DRC magic=$mtot klayout=$ktot rules: [join [concat $mwhy $kwhy] {; }]"
}
puts "PASS DRC magic=0 klayout=0 ($gds)"
