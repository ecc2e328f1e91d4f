#!/usr/bin/env tclsh
# tests/test_pexcompare.tcl -- the kpex netlist conversion (flow/kpex/kpex.tcl
# -raw) and the Magic/kpex comparison (flow/kpex/pexcompare.tcl -only nets) on a
# small hand-written inverter block, with planted faults: each must FAIL
# for the right reason, and the clean case must PASS.
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root build test pexcompare]
file delete -force $dir; file mkdir $dir
set fails 0
proc spit {name text} { set f [open [file join $::dir $name] w]; puts -nonewline $f $text; close $f; return [file join $::dir $name] }
proc run {args} {
    set rc [catch {exec tclsh {*}$args 2>@1} out]
    return [list $rc $out]
}
# expect: pass | fail; pattern: text the output must hold
proc expect {name want pattern args} {
    lassign [run {*}$args] rc out
    set got [expr {$rc ? "fail" : "pass"}]
    if {$got ne $want || ![string match -nocase *$pattern* $out]} {
        puts "FAIL $name: expected $want with '$pattern', got $got: [lrange [split $out \n] end-2 end]"
        incr ::fails
    } else { puts "ok   $name" }
}

set sch [spit sch.spice {* schematic
.subckt blk VDD VSS A Y
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends blk
}]
# Magic style: Y split in two by a resistor, substrate is VSS
set mag [spit mag.spice {* magic
.subckt blk VDD VSS A Y
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 Y.t1 A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.15
R0 Y Y.t1 12.5
C0 A Y 1.0f
C1 Y.t1 VSS 2.0f
C2 A VSS 0.5f
.ends
}]
# kpex style: own port order, substrate port, "$" names
proc raw {name ports caps {w 1}} {
    spit $name "* kpex
.SUBCKT blk $ports
X\$1 Y A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=$w as=0.29 ad=0.29 ps=2.58
+ pd=2.58
X\$2 Y A VSS sky130_gnd sky130_fd_pr__nfet_01v8 l=0.15 w=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
$caps
.ENDS blk
"
}
set caps {Cext_1 A Y 1.0f
Cext_2 Y sky130_gnd 2.0f
Cext_3 A VSS 0.5f}
set ok [raw raw_ok.spice "Y A VSS VDD sky130_gnd" $caps]
set conv [file join $dir conv]

# conversion
expect convert pass "PASS kpex" flow/kpex/kpex.tcl -raw $ok -cell blk -sch $sch -out $conv
set net [file join $conv blk_kpex.spice]
set txt ""
if {[file exists $net]} { set f [open $net]; set txt [read $f]; close $f }
# the circuit lines (the header comments name the original ports)
set txt [join [lsearch -all -inline -not -glob [split $txt \n] {\**}] \n]
if {![string match "*.subckt blk VDD VSS A Y*" $txt] || [string match {*$*} $txt] || [string match *sky130_gnd* $txt]} {
    puts "FAIL convert: header/names/substrate not converted"; incr fails
} else { puts "ok   convert output (schematic order, no \$, substrate -> VSS)" }
expect pinorder_conv pass "PASS pin order" flow/phys/pinorder.tcl $sch $net blk
expect pinorder_raw fail "port position 1" flow/phys/pinorder.tcl $sch $ok blk
expect convert_missing fail "schematic port A" flow/kpex/kpex.tcl -raw [raw raw_miss.spice "Y VSS VDD sky130_gnd" $caps] -cell blk -sch $sch -out $dir/c2
# a labelled internal net that kpex made a port stays an internal node
expect convert_extra pass "kept internal): Z" flow/kpex/kpex.tcl -raw [raw raw_extra.spice "Y A VSS VDD Z sky130_gnd" $caps] -cell blk -sch $sch -out $dir/c3
expect convert_nocap fail "no capacitors" flow/kpex/kpex.tcl -raw [raw raw_nocap.spice "Y A VSS VDD sky130_gnd" ""] -cell blk -sch $sch -out $dir/c4

# comparison (devices and nets)
set cmp [list flow/kpex/pexcompare.tcl -only nets -cell blk -magic $mag -out $dir/cmp.md]
expect compare_equal pass "PASS pexcompare" {*}$cmp -kpex $net
# planted: a device of another width
exec tclsh flow/kpex/kpex.tcl -raw [raw raw_w.spice "Y A VSS VDD sky130_gnd" $caps 2] -cell blk -sch $sch -out $dir/cw
expect compare_device fail "device lists differ" {*}$cmp -kpex $dir/cw/blk_kpex.spice
# planted: Y to substrate doubled -> unexplained, then explained, then stale
set cy [string map {"Y sky130_gnd 2.0f" "Y sky130_gnd 5.0f"} $caps]
exec tclsh flow/kpex/kpex.tcl -raw [raw raw_c.spice "Y A VSS VDD sky130_gnd" $cy] -cell blk -sch $sch -out $dir/cc
expect compare_unexplained fail "net Y differs" {*}$cmp -kpex $dir/cc/blk_kpex.spice
set ex [spit explain.tcl {explain net Y {planted: Y to substrate raised from 2 to 5 fF}
explain net VSS {same planted change, seen from VSS}
}]
expect compare_explained pass "PASS pexcompare" {*}$cmp -kpex $dir/cc/blk_kpex.spice -explain $ex
expect compare_stale fail "stale explanation" {*}$cmp -kpex $net -explain $ex

if {$fails} { puts "FAIL test_pexcompare: $fails case(s)"; exit 1 }
puts "PASS test_pexcompare: conversion, pin order, device and net comparison, planted faults caught"
