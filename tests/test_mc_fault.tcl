#!/usr/bin/env tclsh
# tests/test_mc_fault.tcl -- the Monte Carlo of the extracted view can fail
# (planted fault): in a copy of the extracted netlist one unit source is
# drawn at twice its width (a key device mis-sized in the layout: one unit
# carries 2 LSB-units, about 1 LSB of DNL). A short MC of that netlist
# (-view ext -dut COPY, 3 runs at the block's first MC corner) must exit 1
# with "worst ... > 0.5 LSB", and flow/check.tcl must fail mc_worst_lsb
# on its results. The good netlist's short MC must pass both (so the
# failure is the fault's).
#   tclsh tests/test_mc_fault.tcl [-block ixsteer]
# Prints PASS/FAIL lines; exit 1 on any failure.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $ix::root flow mc mc_block.tcl]
array set opt [ix::opts {-block ixsteer} "tclsh tests/test_mc_fault.tcl ?-block NAME?"]
ix::pdk
set B [block::get $opt(-block)]
set net [block::path $B ext]
if {![file exists $net]} { ix::die "no extracted netlist $net (run 'make extract')" }
set work [ix::bld test_mc_fault]
file delete -force $work; file mkdir $work
set fails 0
proc check {name ok detail} {
    global fails
    puts "[expr {$ok ? "PASS" : "FAIL"}] test_mc_fault.$name: $detail"
    if {!$ok} { incr fails }
}
# plant: the first unit source (unit model and size, gate on the iref net)
set w0 [dict get $B unit_w]; set w1 [expr {2 * $w0}]
set out {}; set hit {}
foreach line [split [ix::slurp $net] \n] {
    set w [regexp -all -inline {\S+} $line]
    if {$hit eq {} && [string match {[Xx]*} [lindex $w 0]] && [lindex $w 5] eq [dict get $B unit_model]
        && [lindex [split [lindex $w 2] .] 0] eq [lindex [dict get $B iref] 0]
        && [regexp "\\mw=$w0\\M" $line] && [regexp "\\ml=[dict get $B unit_l]\\M" $line]} {
        set hit [lindex $w 0]
        set line [regsub "\\mw=$w0\\M" $line "w=$w1"]
    }
    lappend out $line
}
if {$hit eq {}} { ix::die "no unit source found in $net" }
set bad [file join $work [file tail $net]]
ix::spit $bad [join $out \n]
set corner [join [lindex [dict get $B mc_corners] 0] :]
foreach {tag dut} [list good $net fault $bad] {
    set dir [file join $work $tag]
    set rc [catch {exec tclsh [ix::tool mc.tcl] -block $opt(-block) -view ext -dut $dut \
        -runs 3 -seed 1 -short 1 -jobs 1 -corners $corner -out $dir 2>@1} log]
    ix::spit [file join $work $tag.log] $log
    set chk [catch {exec tclsh [ix::tool check.tcl] -results [file join $dir results.tsv] \
        -require mc -mcviews mc_ext -metrics mc_worst_lsb 2>@1} clog]
    set worst [expr {[regexp {mc_worst_lsb\s+(\S+)} [ix::slurp [file join $dir results.tsv]] -> x] ? $x : "none"}]
    if {$tag eq "good"} {
        check good [expr {$rc == 0 && $chk == 0}] "extracted view as laid out: MC exit $rc, check exit $chk, worst $worst LSB"
    } else {
        check fault [expr {$rc == 1 && [regexp {FAIL mc: \S+: worst \S+ LSB > 0.5 LSB} $log] && $chk == 1}] \
            "$hit drawn at w=$w1: MC exit $rc, check exit $chk, worst $worst LSB"
    }
}
puts [expr {$fails ? "FAIL test_mc_fault: $fails check(s)" : "PASS test_mc_fault"}]
exit [expr {$fails ? 1 : 0}]
