# tests/test_lint.tcl -- lint must fail a planted W=3.5u (file:line) and
# pass the committed netlists.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
# the planted case is written to build/ at test time, so no committed file
# carries a W with a unit suffix (line 3 holds the offence)
set case [file join $root build test lint_w_suffix.spice]
ix::spit $case "* planted lint fault: a W with a unit suffix\n.subckt bad a b c\nXM1 a b c c sky130_fd_pr__pfet_01v8 W=3.5u l=5\n.ends\n"
set bad 0
set rc [catch {exec tclsh [ix::tool lint.tcl] $case 2>@1} out]
if {!$rc || ![regexp {lint_w_suffix.spice:3: W=3.5u} $out]} { puts "FAIL planted W=3.5u not reported: $out"; set bad 1 }
set rc [catch {exec tclsh [ix::tool lint.tcl] {*}[glob $root/netlist/*.spice $root/blocks/*/netlist/*.spice] 2>@1} out]
if {$rc} { puts "FAIL committed netlists fail lint: $out"; set bad 1 }
if {$bad} { exit 1 }
puts "PASS lint catches W=3.5u at file:line and passes the design"
