#!/usr/bin/env tclsh
# tests/test_replica.tcl -- the reference branch's replica switch XMRS
# (netlist/ixsteer.spice) must be the same device, W and L as the unit's
# switches XMSP/XMSN (netlist/ixsteer_unit.spice), with its gate on VSS and
# its body on VDD like an on-switch: otherwise the reference no longer runs
# at the units' drain voltage (docs/hand_analysis.md 12.3). A change to the
# switch must be carried to XMRS. Also checks a planted mismatch (switch
# L 0.3, replica L 0.15) is reported.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]

# instance line -> {nodes model w l}
proc inst {text name} {
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] ne $name} continue
        set nodes [lrange $w 1 4]; set model [lindex $w 5]; set W {}; set L {}
        foreach p [lrange $w 6 end] {
            regexp -nocase {^w=(\S+)$} $p -> W
            regexp -nocase {^l=(\S+)$} $p -> L
        }
        return [list $nodes $model $W $L]
    }
    return {}
}
# list of problems (empty = consistent)
proc replica_problems {top unit} {
    set r [inst $top XMRS]
    if {$r eq {}} { return [list "no XMRS in the top netlist"] }
    set why {}
    foreach sw {XMSP XMSN} {
        set s [inst $unit $sw]
        if {$s eq {}} { lappend why "no $sw in the unit netlist"; continue }
        foreach k {1 2 3} n {model W L} {
            if {[lindex $r $k] ne [lindex $s $k]} { lappend why "XMRS $n [lindex $r $k] != $sw $n [lindex $s $k]" }
        }
    }
    lassign [lindex $r 0] d g s b
    if {$g ne "VSS"} { lappend why "XMRS gate on $g, not VSS" }
    if {$b ne "VDD"} { lappend why "XMRS body on $b, not VDD" }
    return $why
}
set top [ix::slurp [ix::bnet]]
set unit [ix::slurp [ix::bpath netlist ixsteer_unit.spice]]
set fails 0
set p [replica_problems $top $unit]
if {[llength $p]} { puts "FAIL replica: [join $p {; }]"; incr fails } else { puts "PASS replica: XMRS matches XMSP/XMSN, gate VSS, body VDD" }
# planted: the switches lengthened, the replica not
regsub -all -line {^(XMS[PN] .*)l=\S+} $unit {\1l=0.3} planted
set p [replica_problems $top $planted]
if {[llength $p]} { puts "PASS planted mismatch reported: [join $p {; }]" } else { puts "FAIL planted mismatch (switch L 0.3) not reported"; incr fails }
exit [expr {$fails ? 1 : 0}]
