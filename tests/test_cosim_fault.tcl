#!/usr/bin/env tclsh
# tests/test_cosim_fault.tcl -- the planted fault of the co-simulation
# (issue M9): the Verilog decoder with one thermometer output inverted for
# one code (descriptor: cosim plant {LINE CODE}; a patched copy in build/,
# the committed Verilog untouched) must make
#   1. flow/cosim/decoder_cosim.tcl fail naming that code and line
#      (d_cosim against Icarus and the expected file), and
#   2. flow/cosim/cosim.tcl (short form, tt 27) fail naming that code, on
#      the DC comparison against the all-transistor block, and no other
#      code;
#   3. flow/cosim/cosim.tcl (short form) fail on the step comparison when
#      one retimed line of the Verilog top is taken out of its flip-flop
#      (descriptor: cosim retime LINE): the step's switching lines differ.
# A crash, a missing result or a FAIL for another reason is a FAIL of
# this test, never a "caught" fault.
#   tclsh tests/test_cosim_fault.tcl ?-block NAME?
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
lassign [ix::posargs "tclsh tests/test_cosim_fault.tcl ?-block NAME?" 0 0] f
set why [ix::takes cosim]
if {$why ne ""} { ix::die "block $ix::block has no co-simulation: $why" }
set cs [ix::b cosim]
if {![dict exists $cs plant]} { ix::die "blocks/$ix::block/block.tcl: cosim has no 'plant {LINE CODE}'" }
lassign [dict get $cs plant] line code
set units [dict get $cs lines $line]

proc run {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    # exec appends its own line when the child exits non-zero
    regsub {\nchild process exited abnormally$} [string trim $out] "" out
    return [list $rc $out]
}
# 1. the decoder alone
lassign [run [file join $root flow cosim decoder_cosim.tcl] -block $ix::block -plant $line:$code] rc out
set last [lindex [split [string trim $out] \n] end]
if {!$rc} { ix::die "decoder alone: planted $line at code $code NOT detected: $last" }
if {![regexp "^FAIL decoder_cosim: .*mismatch.*code $code: line $line = " $last]} {
    ix::die "decoder alone: failed, but not as a mismatch of line $line at code $code: $last"
}
if {[regexp {code (\d+):} [regsub -all "code $code:" $last ""] -> other]} {
    ix::die "decoder alone: a mismatch at code $other too (only $code was planted): $last"
}
# 2. the block: DC at that code, by the planted line's units, and no other code
lassign [run [file join $root flow cosim cosim.tcl] -block $ix::block -form short -plant $line:$code] rc out2
set last2 [lindex [split [string trim $out2] \n] end]
if {!$rc} { ix::die "block: planted $line at code $code NOT detected: $last2" }
set dcl [lsearch -all -inline -regexp [split $out2 \n] {code \d+: DC differs}]
if {![llength $dcl]} { ix::die "block: failed, but not on the DC comparison: $last2" }
set codes [lsort -unique [lmap l $dcl {lindex [regexp -inline {code \d+} $l] 0}]]
if {$codes ne [list "code $code"]} { ix::die "block: DC disagreement at [join $codes {, }], expected only code $code" }
if {![regexp {DC differs by ([-+0-9.]+) LSB} [lindex $dcl 0] -> d] || abs(abs($d) - $units) > 0.5} {
    ix::die "block: code $code differs by [expr {[info exists d] ? $d : "?"}] LSB, the planted line steers $units units"
}
# 3. the timing fault: the step comparison must name the short step
set rline [dict get $cs retime]
lassign [dict get $cs short] sa sb
lassign [run [file join $root flow cosim cosim.tcl] -block $ix::block -form short -plant retime:$rline] rc out3
set last3 [lindex [split [string trim $out3] \n] end]
if {!$rc} { ix::die "block: $rline taken out of its flip-flop NOT detected: $last3" }
set stl [lsearch -all -inline -regexp [split $out3 \n] "step $sa->$sb \\(code $sb\\):"]
if {![llength $stl] || ![string match *$rline* [lindex $stl 0]]} {
    ix::die "block: the unclocked $rline was not caught by the step comparison $sa->$sb: $last3"
}
puts "PASS test_cosim_fault: $line inverted at code $code caught by the decoder alone ([string range $last 0 160]...) and by the block comparison: [string trim [lindex $dcl 0]]; $rline unclocked caught: [string trim [lindex $stl 0]]"
