# tests/test_pinorder.tcl -- the pin-order check passes the schematic against
# itself and fails a netlist with two pins swapped, naming the position.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
set sch [ix::bpath netlist]/ixsteer.spice
set rc [catch {exec tclsh [ix::tool pinorder.tcl] $sch $sch 2>@1} out]
if {$rc} { puts "FAIL schematic vs itself: $out"; exit 1 }
set rc [catch {exec tclsh [ix::tool pinorder.tcl] $sch $root/tests/cases/pinorder_swapped.spice 2>@1} out]
if {!$rc || ![regexp {position 9} $out]} { puts "FAIL swapped pins not caught at position 9: $out"; exit 1 }
puts "PASS pin order: identical lists pass, OUTP/OUTN swap caught at position 9"
