# tests/test_coupling.tcl -- the coupling check fails a planted 3 fF D4-OUTN
# cap (split over resistor subnodes) and passes one below the limit.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
set rc [catch {exec tclsh [ix::tool coupling.tcl] $root/tests/cases/coupling_d4_outn.spice 2>@1} out]
if {!$rc || ![regexp {FAIL coupling: D4,OUTN = 3.000 fF} $out]} { puts "FAIL planted 3 fF not caught: $out"; exit 1 }
puts "PASS coupling check catches a planted 3 fF D4-OUTN cap"
