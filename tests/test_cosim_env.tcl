#!/usr/bin/env tclsh
# tests/test_cosim_env.tcl -- the co-simulation's build prerequisites fail
# the way the project fails: one line "FAIL <script>: reason", exit 1.
#   1. no C++ compiler on PATH         -> FAIL vlnggen: c++ not on PATH ...
#   2. a compiler but no Verilator      -> FAIL vlnggen: verilator not on PATH ...
#   3. a build whose compile lines carry -march=native (planted through
#      Verilator's --CFLAGS)             -> FAIL vlnggen: ... -march=native
# (1 and 2 run flow/cosim/vlnggen.tcl with a PATH of links to the tools
# it may have; 3 builds a model in build/<block>/cosim/model/test_march.)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
lassign [ix::posargs "tclsh tests/test_cosim_env.tcl ?-block NAME?" 0 0] f
set why [ix::takes cosim]
if {$why ne ""} {
    # the prerequisites are the project's, not a block's: use a block that has one
    foreach b [ix::blocks] { ix::use_block $b; if {[ix::takes cosim] eq ""} break }
    if {[ix::takes cosim] ne ""} { ix::die "no block has a co-simulation description" }
}
set tclsh [info nameofexecutable]
set bin [file join $root build test cosim_env bin]
file delete -force $bin; file mkdir $bin
proc link {tool} {
    global bin
    set p [auto_execok $tool]
    if {$p eq ""} { ix::die "$tool not on PATH here: cannot build the test's PATH" }
    file link -symbolic [file join $bin $tool] [file normalize [lindex $p 0]]
}
proc vl {path args} {
    global tclsh root
    set rc [catch {exec env PATH=$path $tclsh [file join $root flow cosim vlnggen.tcl] -block $ix::block {*}$args 2>@1} out]
    # exec appends its own line when the child exits non-zero
    regsub {\nchild process exited abnormally$} [string trim $out] "" out
    return [list $rc $out]
}
set err {}
foreach t {ngspice make} { link $t }
lassign [vl $bin] rc out
if {!$rc || [llength [split $out \n]] != 1 || ![regexp {^FAIL vlnggen: c\+\+ not on PATH} $out]} { lappend err "no compiler: exit $rc, '$out'" }
foreach t {c++ g++} { link $t }
lassign [vl $bin] rc out2
if {!$rc || [llength [split $out2 \n]] != 1 || ![regexp {^FAIL vlnggen: verilator not on PATH} $out2]} { lappend err "no Verilator: exit $rc, '$out2'" }
lassign [vl $::env(PATH) -name test_march -extra "--CFLAGS -march=native"] rc out3
set l3 [lindex [split $out3 \n] end]
if {!$rc || ![regexp {^FAIL vlnggen: .*-march=native} $l3]} { lappend err "-march=native build: exit $rc, '$l3'" }
if {[llength $err]} { puts "FAIL test_cosim_env: [join $err {; }]"; exit 1 }
puts "PASS test_cosim_env: '$out' | '$out2' | '[string range $l3 0 120]...'"
