#!/usr/bin/env tclsh
# tests/test_diffusion.tcl -- flow/phys/diffusion.tcl on small netlists
# written here: the schematic's ad/pd/as/ps found in an "extracted"
# netlist passes; one device drawn with another drain area, a geometry of
# the schematic drawn nowhere, and a device class missing from the
# extraction each fail; a side merged with a rail (area 0 or far larger)
# is not compared.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
set dir [file join $root build test diffusion]
file delete -force $dir; file mkdir [file join $dir sch]
ix::spit [file join $dir sch cell.spice] ".subckt cell A B VDD
XM1 A B n1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 pd=2.58 as=0.3 ps=1.6
XM2 n1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5 ad=4.06 pd=28.58 as=4.06 ps=28.58
.ends
"
set good "* extracted
X0 a_1# B A VDD sky130_fd_pr__pfet_01v8 ad=0.3 pd=1.6 as=0.29 ps=2.58 w=1 l=0.2
X1 VDD VDD a_1# VDD sky130_fd_pr__pfet_01v8_lvt ad=405.0 pd=2885 as=4.06 ps=28.58 w=14 l=5
"
set cases [list \
    good      pass $good \
    wrong_ad  fail [string map {as=0.29 as=0.35} $good] \
    missing   fail [lindex [split $good \n] 0]\n[lindex [split $good \n] 1]\n \
    merged_ok pass [string map {ad=0.3 ad=0} $good]]
set fails 0
foreach {name want text} $cases {
    set f [file join $dir $name.spice]
    ix::spit $f $text
    set rc [catch {exec tclsh [file join $root flow phys diffusion.tcl] -block ixsteer -sch [file join $dir sch] $f 2>@1} out]
    set got [expr {$rc ? "fail" : "pass"}]
    set v [lindex [lsearch -all -inline -regexp [split $out \n] {^(PASS|FAIL) diffusion}] end]
    if {$got ne $want || $v eq ""} {
        puts "FAIL diffusion case $name: expected $want, got: $out"; incr fails
    } else { puts "PASS diffusion case $name ($want): $v" }
}
exit [expr {$fails ? 1 : 0}]
