# tests/test_broken_netlist.tcl -- a deliberately broken netlist (bit 3
# wired to D2, tests/cases/broken_ixsteer.spice) must fail the DC check.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
set out [file join $root build test broken]
file delete -force $out
set rc [catch {exec tclsh [ix::tool run_corners.tcl] -view sch -dut $root/tests/cases/broken_ixsteer.spice \
    -benches dc_transfer -corners {{tt 27}} -out $out 2>@1} log]
if {$rc} { puts "FAIL the DC run itself failed (a crash does not count as caught): $log"; exit 1 }
set rc [catch {exec tclsh [ix::tool check.tcl] -results $out/results.tsv -views sch \
    -corners {{tt 27}} -metrics {dnl_lsb inl_lsb} 2>@1} rep]
if {!$rc} { puts "FAIL broken netlist passes the DC check:\n$rep"; exit 1 }
if {![regexp {dnl_lsb\s+sch\s.*FAIL} $rep] || ![regexp {inl_lsb\s+sch\s.*FAIL} $rep]} {
    puts "FAIL broken netlist failed for another reason:\n$rep"; exit 1
}
puts "PASS broken netlist fails DNL and INL at tt 27"
