#!/usr/bin/env tclsh
# flow/phys/coupling.tcl RC.spice -- data-to-output coupling check on the
# extracted netlist. Sums the coupling capacitance between each data net
# (the block's data and clock pins, the lines that drive the unit cells --
# descriptor key lines: D0..D4 in ixsteer, the retimed B*/T* in ixsteer6 --
# and the local drive nets DB/DD found through the unit inverters) and
# OUTP/OUTN, over the resistor-split subnodes of each net. FAIL above 2 fF:
# a 1.8 V data edge through 2 fF into 2 kOhm gives 2 fF x 1.8 V x 2 kOhm =
# 7.2 pV.s, about a third of the 20 pV.s glitch limit (docs/layout.md).
source [file join [file dirname [info script]] .. common.tcl]
set rcnet [lindex [ix::posargs "tclsh flow/phys/coupling.tcl RC.spice" 1 1] 1 0]
if {![file exists $rcnet]} { ix::die "no extracted netlist $rcnet" }
set txt [ix::slurp $rcnet]
proc find {n} { global P; while {[info exists P($n)] && $P($n) ne $n} { set n $P($n) }; return $n }
proc uni {a b} { global P; set a [find $a]; set b [find $b]; if {$a ne $b} { set P($a) $b } }
set caps {}; set devs {}
foreach line [split $txt \n] {
    if {[regexp {^R\S*\s+(\S+)\s+(\S+)} $line -> a b]} { uni $a $b }
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} { lappend caps $a $b $v }
    if {[regexp {^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> d g s bb m]} { lappend devs $d $g $s $m }
}
proc base {n} { return [lindex [split $n .] 0] }
# group name of a node
proc gname {n} { global G; set r [find $n]; if {[info exists G($r)]} { return $G($r) }; return [base $n] }
foreach {d g s m} $devs { foreach n [list $d $g $s] { find $n } }
# name groups by their named members
foreach {a b v} $caps { foreach n [list $a $b] { set b0 [base $n]; if {![string match a_* $b0]} { set G([find $n]) $b0 } } }
foreach {d g s m} $devs { foreach n [list $d $g $s] { set b0 [base $n]; if {![string match a_* $b0]} { set G([find $n]) $b0 } } }
# the block's data nets
set lines [ix::b lines]
set data [lsort -unique [concat [ix::b data] [ix::b clock] $lines]]
# DB<line>: non-supply terminal of nfet with gate <line>; DD<line>: of nfet whose gate is DB<line>
foreach pass {1 2} {
    foreach {d g s m} $devs {
        if {![string match *nfet* $m]} continue
        set gn [gname $g]
        set out [expr {[gname $d] eq "VSS" ? $s : $d}]
        if {$pass == 1 && $gn in $lines && ![info exists G([find $out])]} { set G([find $out]) DB$gn }
        if {$pass == 2 && [string match DB* $gn] && [string range $gn 2 end] in $lines} { set G([find $out]) DD[string range $gn 2 end] }
    }
}
foreach {a b v} $caps {
    set ga [gname $a]; set gb [gname $b]
    if {[string match *f $v]} { set v [string range $v 0 end-1] } elseif {[string match *a $v]} { set v [expr {[string range $v 0 end-1]*1e-3}] }
    foreach {x y} [list $ga $gb $gb $ga] {
        if {($x in $data || ([regexp {^D[BD](.*)$} $x -> l] && $l in $lines)) && [regexp {^OUT[PN]$} $y]} {
            if {![info exists T($x,$y)]} { set T($x,$y) 0 }
            set T($x,$y) [expr {$T($x,$y) + $v}]
        }
    }
}
puts [format "%-5s %8s %8s" net OUTP OUTN]
foreach n [concat $data [lmap l $lines {string cat DB $l}] [lmap l $lines {string cat DD $l}]] {
    set row [format "%-5s" $n]
    foreach o {OUTP OUTN} { append row [format " %8.3f" [expr {[info exists T($n,$o)] ? $T($n,$o) : 0}]] }
    puts $row
}
set worst 0.0; set at -
foreach key [array names T] { if {$T($key) > $worst} { set worst $T($key); set at $key } }
if {![llength $caps]} { puts "FAIL coupling: no capacitors in the netlist"; exit 1 }
if {$worst > 2.0} { puts [format "FAIL coupling: %s = %.3f fF > 2 fF" $at $worst]; exit 1 }
puts [format "PASS coupling: worst data-to-output coupling %.3f fF (%s), limit 2 fF" $worst $at]
