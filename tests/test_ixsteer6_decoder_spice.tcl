#!/usr/bin/env tclsh
# tests/test_ixsteer6_decoder_spice.tcl -- transistor-level check of the
# ixsteer6_decoder subcircuit (blocks/ixsteer6/netlist/ixsteer6_decoder.spice)
# against the SAME expected file as the Icarus test
# (tests/cases/ixsteer6_decoder_expected.txt) and the same properties
# (tests/ixsteer6_decoder_check.tcl), at tt 27, ss 125 and ff -40, VDD 1.8 V.
#
# Stimulus: the 64 codes in order, 10 ns each, 200 ps edges on every input
# (ideal sources: bench only); each output loaded by one flip-flop input
# inverter (ixsteer6_inv, the load it has in ixsteer6_digital). An output
# is read 0.5 ns before the next code: "1" above 0.8 VDD, "0" below
# 0.2 VDD, otherwise "?" (a mismatch). One ngspice process per corner, at
# most 3 at once, .spiceinit num_threads=1 in each run dir
# (build/ixsteer6/test_decoder_spice/<corner>/). A crashed or non-converged
# run, a missing waveform or a short one is a FAIL naming the corner.
#   tclsh tests/test_ixsteer6_decoder_spice.tcl
#       the three corners, then a planted fault at tt 27 (XT5's B input on
#       N4 instead of N5) that must FAIL naming a code and a line
#   tclsh tests/test_ixsteer6_decoder_spice.tcl -plant xt5|crash
#       only the planted copy at tt 27 (crash: the netlist calls a gate
#       that does not exist); prints its FAIL, exit 1
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root flow jobs.tcl]
source [file join $here ixsteer6_decoder_check.tcl]
set net  [file join $root blocks ixsteer6 netlist]
set out  [file join $root build ixsteer6 test_decoder_spice]
set usage "tclsh tests/test_ixsteer6_decoder_spice.tcl ?-plant xt5|crash?"
proc die {msg} { puts "FAIL test_ixsteer6_decoder_spice: $msg"; exit 1 }
set plant ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "-plant" && [lindex $argv 1] in {xt5 crash}} {
    set plant [lindex $argv 1]
} elseif {[llength $argv]} { die "usage: $usage" }
if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { die "PDK_ROOT is not set" }
if {[auto_execok ngspice] eq ""} { die "ngspice not on PATH" }
set lib [ix::models]
set T 10e-9; set edge 200e-12; set vdd 1.8

# PWL of input bit b over the 64 codes
proc pwl {b} {
    global T edge vdd
    set prev 0; set pts [list 0 0]
    for {set c 1} {$c < 64} {incr c} {
        set bit [expr {($c >> $b) & 1}]
        if {$bit != $prev} {
            set t0 [expr {$c * $T}]
            lappend pts [format %.4e $t0] [expr {$prev * $vdd}] [format %.4e [expr {$t0 + $edge}]] [expr {$bit * $vdd}]
            set prev $bit
        }
    }
    return "pwl([join $pts { }])"
}

# the decoder netlist to test: the committed one, or a patched copy
proc netlist_for {variant dir} {
    global net
    set dec [ix::slurp [file join $net ixsteer6_decoder.spice]]
    switch $variant {
        design { return [file join $net ixsteer6_decoder.spice] }
        xt5    { set from "XT5 VDD VSS N4 N3 N5 T5"; set to "XT5 VDD VSS N4 N3 N4 T5" }
        crash  { set from "ixsteer6_nor3"; set to "ixsteer6_nor3_missing" }
    }
    if {[string first $from $dec] < 0} { die "planted fault $variant: '$from' not in the decoder netlist" }
    set path [file join $dir ixsteer6_decoder_planted.spice]
    ix::spit $path [string map [list $from $to] $dec]
    return $path
}

proc deck {corner temp decnet} {
    global lib net vdd T
    set d "* ixsteer6_decoder at $corner $temp C -- written by tests/test_ixsteer6_decoder_spice.tcl\n"
    append d ".lib $lib $corner\n.temp $temp\n"
    append d ".include [file join $net ixsteer6_gates.spice]\n.include $decnet\n"
    append d "vvdd vdd 0 $vdd\n"
    for {set b 0} {$b < 6} {incr b} { append d "vd$b d$b 0 [pwl $b]\n" }
    append d "Xdec vdd 0 d0 d1 d2 d3 d4 d5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 ixsteer6_decoder\n"
    foreach o $dec::cols { set o [string tolower $o]; append d "XL$o vdd 0 $o l$o ixsteer6_inv\n" }
    set outs {}; foreach o $dec::cols { lappend outs "v([string tolower $o])" }
    append d ".control\ntran 20p [format %.4e [expr {64 * $T}]] 0 100p\n"
    append d "wrdata wave.txt [join $outs { }]\necho \"@@end\"\n.endc\n.end\n"
    return $d
}

# read wave.txt (columns t v t v ...) and sample every code
proc sample {path} {
    global T vdd
    set rows {}
    set f [open $path]
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 20 && [string is double -strict [lindex $w 0]]} { lappend rows $w }
    }
    close $f
    if {[llength $rows] < 1000} { return {} }
    set res [dict create]; set i 0
    for {set c 0} {$c < 64} {incr c} {
        set ts [expr {($c + 1) * $T - 0.5e-9}]
        while {$i < [llength $rows] - 1 && [lindex $rows [expr {$i + 1}] 0] <= $ts} { incr i }
        set r [lindex $rows $i]; set bits {}
        for {set k 0} {$k < 10} {incr k} {
            set v [lindex $r [expr {2 * $k + 1}]]
            lappend bits [expr {$v > 0.8 * $vdd ? 1 : ($v < 0.2 * $vdd ? 0 : "?")}]
        }
        dict set res $c $bits
    }
    return $res
}

# run a set of {name corner temp variant}; returns dict name -> error list
proc run_set {set} {
    global out
    set jobs {}
    foreach s $set {
        lassign $s name corner temp variant
        set dir [file join $out $name]
        file delete -force $dir; file mkdir $dir
        ix::spit [file join $dir deck.spice] [deck $corner $temp [netlist_for $variant $dir]]
        lappend jobs [list $name $dir]
    }
    set rcs [mcjobs::run $jobs 3]
    set exp [dec::expected]
    set res [dict create]
    foreach s $set {
        lassign $s name corner temp variant
        set dir [file join $out $name]
        set log [ix::slurp [file join $dir ngspice.log]]
        set why [ix::log_problems $log [lindex [dict get $rcs $name] 0]]
        if {[llength $why]} { dict set res $name [list "$corner $temp C: run failed: [join $why {; }] (see [file join $dir ngspice.log])"]; continue }
        set wave [file join $dir wave.txt]
        set got [expr {[file exists $wave] ? [sample $wave] : {}}]
        if {$got eq {}} { dict set res $name [list "$corner $temp C: no or short waveform"]; continue }
        set err {}
        foreach e [concat [dec::compare $got $exp] [dec::properties $got]] { lappend err "$corner $temp C: $e" }
        dict set res $name $err
    }
    return $res
}

if {$plant ne ""} {
    set r [run_set [list [list plant_$plant tt 27 $plant]]]
    set err [dict get $r plant_$plant]
    if {[llength $err]} { die "planted $plant: [dec::summary $err]" }
    puts "PASS test_ixsteer6_decoder_spice: planted $plant NOT detected"; exit 0
}
set r [run_set {{tt_27 tt 27 design} {ss_125 ss 125 design} {ff_-40 ff -40 design} {plant_xt5 tt 27 xt5}}]
set err {}
foreach n {tt_27 ss_125 ff_-40} { set err [concat $err [dict get $r $n]] }
if {[llength $err]} { die "[llength $err] mismatch(es): [dec::summary $err]" }
set perr [dict get $r plant_xt5]
if {![llength $perr] || ![regexp {code \d+: line T5} [lindex $perr 0]]} {
    die "planted fault (XT5 on N4) not detected as a T5 mismatch: [dec::summary $perr]"
}
puts "PASS test_ixsteer6_decoder_spice: 64 codes x 10 lines match tests/cases/ixsteer6_decoder_expected.txt at tt 27, ss 125, ff -40; planted fault caught: [lindex $perr 0]"
