#!/usr/bin/env tclsh
# flow/lvs.tcl GDS ?SCHEMATIC? -- netgen LVS of the GDS (Magic ext2spice lvs)
# against netlist/ixsteer.spice with the kit's sky130A_setup.tcl.
# PASS only if the final verdict is "Circuits match uniquely." with no
# property errors and no port errors.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow lib.tcl]
lassign $argv gds sch
if {$gds eq ""} { fail "usage: lvs.tcl GDS ?SCHEMATIC?" }
if {$sch eq ""} { set sch [file join $root netlist ixsteer.spice] }
foreach f [list $gds $sch] { if {![file exists $f]} { fail "missing $f" } }
set gds [file normalize $gds]; set sch [file normalize $sch]
set cell ixsteer
set dir [file join [file dirname $gds] lvs]
file mkdir $dir
set p [pdk]
set ::env(IX_GDS) $gds; set ::env(IX_CELL) $cell
set cwd [pwd]; cd $dir
file delete -force $cell.spice
set out [run_magic [file join $root flow magic_ext.tcl] [file join $dir extract.log]]
if {![string match *EXT_DONE* $out] || ![file exists $cell.spice]} {
    cd $cwd; fail "extraction failed (see $dir/extract.log)"
}
set rpt [file join $dir lvs.report]
file delete -force $rpt
set setup [file join $p libs.tech netgen sky130A_setup.tcl]
catch {exec netgen -batch lvs "$dir/$cell.spice $cell" "$sch $cell" $setup $rpt 2>@1} nout
set f [open [file join $dir netgen.log] w]; puts $f $nout; close $f
cd $cwd
if {![file exists $rpt]} { fail "netgen wrote no report (see $dir/netgen.log)" }
set f [open $rpt]; set r [read $f]; close $f
# the final verdict line of netgen: "Final result: ..."
if {![regexp {Final result: ([^\n]*)} $r -> verdict]} { fail "no final verdict in $rpt" }
set verdict [string trim $verdict]
puts "netgen verdict: Final result: $verdict"
set bad {}
if {$verdict ne "Circuits match uniquely."} { lappend bad "verdict '$verdict'" }
if {[string match "*Property errors were found*" $r]} { lappend bad "property errors" }
if {[regexp -nocase {port errors|pin lists are altered|pin mismatch|failed pin matching} $r]} {
    lappend bad "port errors"
}
if {[llength $bad]} { fail "LVS: [join $bad {, }] (report $rpt)" }
puts "PASS LVS $cell matches $sch uniquely, no property or port errors"
