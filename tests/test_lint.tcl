# tests/test_lint.tcl -- lint must fail a planted W=3.5u (file:line) and
# pass the committed netlists.
set root [file normalize [file join [file dirname [info script]] ..]]
set bad 0
set rc [catch {exec tclsh $root/flow/lint.tcl $root/tests/cases/lint_w_suffix.spice 2>@1} out]
if {!$rc || ![regexp {lint_w_suffix.spice:3: W=3.5u} $out]} { puts "FAIL planted W=3.5u not reported: $out"; set bad 1 }
set rc [catch {exec tclsh $root/flow/lint.tcl {*}[glob $root/netlist/*.spice] 2>@1} out]
if {$rc} { puts "FAIL committed netlists fail lint: $out"; set bad 1 }
if {$bad} { exit 1 }
puts "PASS lint catches W=3.5u at file:line and passes the design"
