#!/usr/bin/env tclsh
# tests/test_mc_models.tcl -- the trimmed model library of the Monte Carlo
# (flow/mc/mc_models.tcl: the kit's MOS models with only the size bins the DUT
# uses) is the kit's library for this DUT:
#   1. without mismatch (corners tt and ff) the DC transfer of every code is
#      identical, bit for bit, with the trimmed and with the kit's library,
#      on the schematic and on the extracted view (same bins, same models);
#   2. with mismatch (tt_mm) the trimmed library still draws: the runs of
#      one seed differ from each other, and from the kit library's runs
#      (the stream is handed out per bin card: other numbers, same law;
#      tests/test_mc_draws.tcl holds the law on the kit's library);
#   3. a size no kept bin covers is refused by ngspice (nothing silently
#      falls back): a deck with one unit source at l=0.5 on the trimmed
#      library fails.
#   tclsh tests/test_mc_models.tcl [-block ixsteer]
# Prints PASS/FAIL lines; exit 1 on any failure.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $ix::root flow mc mc_block.tcl]
source [file join $ix::root flow mc mc_deck.tcl]
source [file join $ix::root flow mc mc_models.tcl]
array set opt [ix::opts {-block ixsteer} "tclsh tests/test_mc_models.tcl ?-block NAME?"]
ix::pdk
ix::need ngspice
set B [block::get $opt(-block)]
set work [ix::bld test_mc_models]
file delete -force $work
set fails 0
proc check {name ok detail} {
    global fails
    puts "[expr {$ok ? "PASS" : "FAIL"}] test_mc_models.$name: $detail"
    if {!$ok} { incr fails }
}
set M [expr {[dict get $B codes] - 1}]
# one DC-transfer run set; returns {parsed-dict log-problems}
proc transfer {name dut lib runs models} {
    global B work M
    set dir [file join $work $name]
    set mcdeck::models [dict create]
    if {$models eq "trim"} { dict set mcdeck::models $lib [mcmodels::write [file join $work models_$name] $lib [list $dut]] }
    mcdeck::write $dir $B $dut $lib 27 $runs 1 [list 0 $M]
    ix::spit [file join $dir .spiceinit] "set num_threads=1\n"
    set rc [catch {exec sh -c "cd [list $dir] && OMP_NUM_THREADS=1 ngspice -b deck.spice" 2>@1} log]
    ix::spit [file join $dir ngspice.log] $log
    return [list [mcdeck::parse $log] [mcdeck::problems $log $runs [expr {$M + 1}] $rc]]
}
foreach view {sch ext} {
    set dut [block::path $B $view]
    if {![file exists $dut]} { check nominal_$view 0 "no $dut (run 'make extract')"; continue }
    foreach lib {tt ff} {
        lassign [transfer ${view}_${lib}_kit $dut $lib {0} kit] a wa
        lassign [transfer ${view}_${lib}_trim $dut $lib {0} trim] b wb
        set ok [expr {![llength $wa] && ![llength $wb] && $a eq $b && [dict size $a] == 1}]
        check nominal_${view}_$lib $ok "$view view, corner $lib, [expr {$M + 1}] codes: [expr {[llength $wa] || [llength $wb] ? "run problems: [join [concat $wa $wb] {; }]" : ($a eq $b ? "identical currents" : "currents DIFFER")}]"
    }
}
set dut [block::path $B sch]
lassign [transfer mm_trim $dut tt_mm {0 1} trim] a wa
lassign [transfer mm_kit $dut tt_mm {0 1} kit] b wb
set i31a [lmap r {0 1} {lindex [dict get $a $r $M] 0}]
set i31b [lmap r {0 1} {lindex [dict get $b $r $M] 0}]
check draws [expr {![llength $wa] && ![llength $wb] && [lindex $i31a 0] != [lindex $i31a 1] && $i31a ne $i31b}] \
    "tt_mm full scale, runs 0/1: trimmed [lmap x $i31a {format %.4f [expr {$x * 1e6}]}] uA, kit [lmap x $i31b {format %.4f [expr {$x * 1e6}]}] uA"
# 3. an uncovered size must fail
set bad [file join $work bad.spice]
ix::spit $bad [regsub {(\nXMREF [^\n]*) l=[0-9.]+} [ix::slurp $dut] {\1 l=0.5}]
set lib [mcmodels::write [file join $work models_mm_trim] tt [list $dut]]
set t "* uncovered size\n.lib $lib tt\n.include [file join [file dirname $dut] [dict get $B unit_file]]\n"
append t [string map [list ".include [dict get $B unit_file]" ""] [ix::slurp $bad]]
append t "\n[mcdeck::bench $B [dict get $B subckt]].control\nop\necho \"@@end\"\nquit\n.endc\n.end\n"
set dir [file join $work uncovered]; file mkdir $dir
ix::spit [file join $dir deck.spice] $t
ix::spit [file join $dir .spiceinit] "set num_threads=1\n"
set rc [catch {exec sh -c "cd [list $dir] && OMP_NUM_THREADS=1 ngspice -b deck.spice" 2>@1} log]
ix::spit [file join $dir ngspice.log] $log
set why [ix::log_problems $log $rc]
check uncovered [expr {[llength $why] > 0}] "reference at l=0.5 on the trimmed library: [expr {[llength $why] ? "refused ([lindex $why 0])" : "ACCEPTED"}]"
puts [expr {$fails ? "FAIL test_mc_models: $fails check(s)" : "PASS test_mc_models"}]
exit [expr {$fails ? 1 : 0}]
