#!/usr/bin/env tclsh
# tests/test_ixsteer6_decoder.tcl -- stand-alone Icarus check of the ixsteer6
# decoder (issue M8) over all 64 codes, and of the clocked model
# ixsteer6_digital (one clock edge of latency, holds before the edge).
#   tclsh tests/test_ixsteer6_decoder.tcl              the design, then the
#         planted fault (T5 inverted at code 37) must be caught naming code 37
#   tclsh tests/test_ixsteer6_decoder.tcl -plant T5:37 only the patched copy
#         (prints FAIL naming the code, exit 1)
# Compares with tests/cases/ixsteer6_decoder_expected.txt and checks the
# specification's properties independently of that file
# (tests/ixsteer6_decoder_check.tcl). Builds in build/ixsteer6/test_decoder/.
# Verdict: one line "PASS ..." / "FAIL ...", exit 0 / 1.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here ixsteer6_decoder_check.tcl]
set vdir [file join $root blocks ixsteer6 verilog]
set tb   [file join $here cases ixsteer6_decoder_tb.v]
set out  [file join $root build ixsteer6 test_decoder]
set usage "tclsh tests/test_ixsteer6_decoder.tcl ?-plant LINE:CODE?"
proc die {msg} { puts "FAIL test_ixsteer6_decoder: $msg"; exit 1 }
set plant ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "-plant"} {
    set plant [lindex $argv 1]
} elseif {[llength $argv]} { die "usage: $usage" }
if {[auto_execok iverilog] eq "" || [auto_execok vvp] eq ""} { die "iverilog/vvp not on PATH" }

# a copy of the decoder in build/ with output LINE inverted at CODE
proc patched {dir line code} {
    global vdir
    set src [open [file join $vdir ixsteer6_decoder.v]]; set text [read $src]; close $src
    set re "assign $line = (\[^;\]+);"
    if {![regexp $re $text -> rhs]} { die "planted fault: no 'assign $line = ...;' in the decoder" }
    set new "assign $line = ($rhs) ^ ({D5, D4, D3, D2, D1, D0} == 6'd$code);"
    file mkdir $dir
    set path [file join $dir ixsteer6_decoder_planted.v]
    set f [open $path w]; puts -nonewline $f [string map [list "assign $line = $rhs;" $new] $text]; close $f
    return $path
}

# compile + run one variant; returns the list of error messages
proc run_variant {name decoder} {
    global out tb vdir
    set dir [file join $out $name]
    file mkdir $dir
    set sim [file join $dir sim.vvp]
    if {[catch {exec iverilog -g2012 -o $sim $tb $decoder [file join $vdir ixsteer6_digital.v] 2>@1} msg]} {
        return [list "iverilog failed: [string trim $msg]"]
    }
    if {[catch {exec vvp -n $sim 2>@1} log]} { return [list "vvp failed: [lindex [split $log \n] end]"] }
    set f [open [file join $dir sim.log] w]; puts $f $log; close $f
    if {![string match *@@done* $log]} { return [list "simulation did not reach its end"] }
    set dec [dict create]; set pre [dict create]; set dig [dict create]
    foreach l [split $log \n] {
        if {[regexp {^@@(dec|pre|dig) (\d+) (.*)$} $l -> kind code rest]} {
            dict set $kind $code [regexp -all -inline {\S+} $rest]
        }
    }
    set exp [dec::expected]
    set err [dec::compare $dec $exp "decoder"]
    set err [concat $err [dec::properties $dec]]
    # clocked model: after the edge = expected of this code; before the
    # edge = expected of the previous code (code 0: before the first edge
    # the flops are unknown, not checked)
    set err [concat $err [dec::compare $dig $exp "ixsteer6_digital after the edge"]]
    set prev [dict create]
    for {set c 1} {$c < 64} {incr c} { dict set prev $c [dict get $exp [expr {$c - 1}]] }
    dict unset pre 0
    dict set pre 0 [dict get $exp 0]; dict set prev 0 [dict get $exp 0]
    set err [concat $err [dec::compare $pre $prev "ixsteer6_digital before the edge"]]
    return $err
}

if {$plant ne ""} {
    if {![regexp {^(T[1-7]|B[0-2]):(\d+)$} $plant -> line code] || $code > 63} { die "bad -plant '$plant' (e.g. T5:37)" }
    set err [run_variant planted [patched [file join $out planted] $line $code]]
    if {[llength $err]} { die "planted $line at code $code: [dec::summary $err]" }
    puts "PASS test_ixsteer6_decoder: planted $line:$code NOT detected"; exit 0
}

set err [run_variant design [file join $vdir ixsteer6_decoder.v]]
if {[llength $err]} { die "[llength $err] mismatch(es): [dec::summary $err]" }
# the planted fault must be caught, and the message must name its code
set perr [run_variant planted [patched [file join $out planted] T5 37]]
if {![llength $perr]} { die "planted fault (T5 inverted at code 37) was not detected" }
if {![string match "code 37: line T5*" [lindex $perr 0]]} { die "planted fault detected at the wrong place: [lindex $perr 0]" }
puts "PASS test_ixsteer6_decoder: 64 codes match tests/cases/ixsteer6_decoder_expected.txt, thermometer properties hold, ixsteer6_digital retimes on the edge; planted fault caught: [lindex $perr 0]"
