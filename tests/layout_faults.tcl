#!/usr/bin/env tclsh
# tests/layout_faults.tcl -- every fault knob must be caught by its check,
# and the default layout must pass all of them.  Output under build/fault/.
set root [file normalize [file join [file dirname [info script]] ..]]
proc run {args} {
    set st [catch {exec tclsh {*}$args 2>@1} out]
    set last ""
    foreach l [split $out \n] { if {[regexp {^(PASS|FAIL) } $l]} { set last $l } }
    if {$last eq ""} { set last "no PASS/FAIL line: $out" }
    return [list [expr {$st ? 1 : 0}] $last]
}
# knob -> check script, and a pattern the FAIL line must contain
set cases {
    none             {}
    drain_open       {lvs.tcl       {Netlists do not match}}
    gate_short_b34   {lvs.tcl       {pin matching|do not match}}
    poly_space_cut   {drc.tcl       {poly.2}}
    no_guardring     {wellcheck.tcl {guard ring missing}}
    no_nwell_overlap {wellcheck.tcl {does not cover the guard ring's nsdm}}
}
set bad 0
foreach {knob exp} $cases {
    set dir [file join $root build fault $knob]
    lassign [run [file join $root flow layout.tcl] --fault $knob --out $dir] st msg
    if {$st} { puts "FAIL $knob: generator: $msg"; set bad 1; continue }
    set gds [file join $dir ixsteer.gds]
    if {$knob eq "none"} {
        foreach chk {drc.tcl lvs.tcl wellcheck.tcl} {
            lassign [run [file join $root flow $chk] $gds] st msg
            if {$st} { puts "FAIL default layout fails $chk: $msg"; set bad 1 } else { puts "ok   default $chk: $msg" }
        }
        continue
    }
    lassign $exp chk pat
    lassign [run [file join $root flow $chk] $gds] st msg
    if {!$st} { puts "FAIL $knob not caught by $chk ($msg)"; set bad 1
    } elseif {![regexp $pat $msg]} { puts "FAIL $knob: $chk failed for another reason: $msg"; set bad 1
    } else { puts "ok   $knob caught by $chk: [string range $msg 0 160]" }
}
if {$bad} { puts "FAIL layout fault tests"; exit 1 }
puts "PASS layout fault tests (5 knobs caught, default clean)"
