#!/usr/bin/env tclsh
# tests/outcoupling.tcl RC.spice ?LIMIT_fF? -- coupling capacitance from
# every net of an extracted netlist to OUTP and OUTN (summed over the
# resistor-split subnodes of each net; VDD, VSS, OUTP, OUTN themselves
# left out).  Lists the ten largest; FAIL if a net that carries data (its
# name not a_..#: the named lines and pins, CLK, D*, B*, T*) couples more
# than LIMIT (default 2 fF, the limit flow/coupling.tcl holds for ixsteer:
# 2 fF x 1.8 V x 2 kOhm = 7.2 pV.s).  Unnamed nets are listed for review.
source [file join [file dirname [info script]] .. flow common.tcl]
lassign [lindex [ix::posargs "tclsh tests/outcoupling.tcl RC.spice ?LIMIT_fF?" 1 2] 1] rc lim
if {$lim eq ""} { set lim 2.0 }
if {![file exists $rc]} { ix::die "no $rc" }
set txt [ix::slurp $rc]
regsub -all {\n\+} $txt { } txt
proc find {n} { global P; while {[info exists P($n)] && $P($n) ne $n} { set n $P($n) }; return $n }
proc uni {a b} { global P; set a [find $a]; set b [find $b]; if {$a ne $b} { set P($a) $b } }
set caps {}
foreach line [split $txt \n] {
    if {[regexp {^R\S*\s+(\S+)\s+(\S+)} $line -> a b]} { uni $a $b }
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} { lappend caps $a $b $v }
}
# a group's name: a named member (not a_...#) if any
proc base {n} { return [lindex [split $n .] 0] }
foreach {a b v} $caps { foreach n [list $a $b] { if {![string match a_* [base $n]]} { set G([find $n]) [base $n] } } }
proc gname {n} { global G; set r [find $n]; if {[info exists G($r)]} { return $G($r) }; return [base $n] }
set C [dict create]
foreach {a b v} $caps {
    if {[string match *f $v]} { set v [string range $v 0 end-1] } elseif {[string match *a $v]} { set v [expr {[string range $v 0 end-1]*1e-3}] } elseif {[string match *p $v]} { set v [expr {[string range $v 0 end-1]*1e3}] } else { set v [expr {$v*1e15}] }
    set ga [gname $a]; set gb [gname $b]
    foreach {x y} [list $ga $gb $gb $ga] {
        if {$y in {OUTP OUTN} && $x ni {VDD VSS OUTP OUTN}} { dict incr C "$x $y" 0; dict set C "$x $y" [expr {[dict get $C "$x $y"] + $v}] }
    }
}
set rows [lsort -real -decreasing -stride 2 -index 1 $C]
set bad 0
puts "net -> output: coupling (fF), largest first"
foreach {k v} [lrange $rows 0 19] { puts [format "  %-40s %8.3f" $k $v] }
foreach {k v} $rows {
    set n [lindex $k 0]
    if {[string match a_* $n]} continue
    if {$v > $lim} { puts "FAIL outcoupling: $k [format %.3f $v] fF > $lim fF"; incr bad }
}
set named [lmap {k v} $rows {expr {[string match a_* [lindex $k 0]] ? [continue] : "$k [format %.3f $v]"}}]
puts "named nets coupling to an output: [expr {[llength $named] ? [join $named {; }] : {none}}]"
if {$bad} { exit 1 }
puts "PASS outcoupling: no named data net couples more than $lim fF to OUTP/OUTN"
