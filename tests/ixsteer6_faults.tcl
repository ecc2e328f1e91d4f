#!/usr/bin/env tclsh
# tests/ixsteer6_faults.tcl ?-only KNOB? -- the layout fault knobs of
# ixsteer6 (blocks/ixsteer6/layout.tcl), each built by flow/layout.tcl
# --block ixsteer6 --fault KNOB into build/ixsteer6/faults/<knob>/, and the
# check that must catch it for the named reason (the FAIL line of the check
# must match the pattern).  The layout without a knob must pass all three
# checks.  A crash or a missing verdict is an ERROR, not a catch.
# (The spec-side catches - DNL/INL on the extracted view - need the
# ixsteer6 benches: flow/faults.tcl when the flow takes the block.)
source [file join [file dirname [info script]] .. flow common.tcl]
set o [ix::opts {-only {}} "tclsh tests/ixsteer6_faults.tcl ?-only KNOB?"]
set R $ix::root
set SCH [file join $R blocks ixsteer6 netlist ixsteer6.spice]
# knob  check  pattern
set table {
    none             lvs       pass
    none             drc       pass
    none             wellcheck pass
    unary_w25        lvs       {^FAIL lvs: LVS kit setup: property w: layout pfet_01v8_lvt X\S+ .*w=2\.5 vs schematic \S+ w=7}
    unary_drain_open lvs       {^FAIL lvs: LVS kit setup: layout net \S+ has no schematic net \(1 pfet_01v8_lvt S/D\)}
    short_therm      lvs       {^FAIL lvs: LVS kit setup: net T\d: .*nfet_01v8 gate 16 layout vs 8 schematic.*schematic net T\d has no layout net}
    poly_space_cut   drc       {^FAIL drc: DRC magic=[1-9]\d* klayout=[1-9]\d* rules: .*poly\.2}
    no_guardring     wellcheck {^FAIL wellcheck: guard ring missing: no n-tap}
    no_nwell_overlap wellcheck {^FAIL wellcheck: nsdm not covered: .*enclosure short}
    decoder_stuck    lvs       {^FAIL lvs: LVS kit setup: .*net VSS: .*(layout vs|no schematic)}
    outpn_labels     lvs       {^FAIL lvs: LVS kit setup: pin: layout 'OUTN' vs schematic 'OUTP'; pin: layout 'OUTP' vs schematic 'OUTN'}
}
proc run {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    set v ""
    foreach l [split $out \n] { if {[regexp {^(PASS|FAIL)} $l]} { set v $l } }
    return [list $rc $v $out]
}
set bad 0; set built {}
foreach {knob check want} $table {
    if {[dict get $o -only] ne "" && [dict get $o -only] ne $knob} continue
    set dir [file join $R build ixsteer6 faults $knob]
    set gds [file join $dir ixsteer6.gds]
    if {$knob ni $built} {
        file delete -force $dir
        lassign [run tclsh [ix::tool layout.tcl] -block ixsteer6 --fault $knob --out $dir] rc v
        if {$rc} { puts "ERROR $knob: layout not built: $v"; incr bad; continue }
        lappend built $knob
    }
    switch $check {
        lvs       { set res [run tclsh [ix::tool lvs.tcl] -block ixsteer6 $gds $SCH] }
        drc       { set res [run tclsh [ix::tool drc.tcl] -block ixsteer6 $gds] }
        wellcheck { set res [run tclsh [ix::tool wellcheck.tcl] -block ixsteer6 $gds] }
    }
    lassign $res rc v out
    if {$want eq "pass"} {
        set ok [expr {$rc == 0 && [string match PASS* $v]}]
        set tag [expr {$ok ? "passes" : "FAILS"}]
    } else {
        set ok [expr {$rc != 0 && [string match "FAIL $check:*" $v] && [regexp -- $want $v]}]
        set tag [expr {$ok ? "caught" : ($rc != 0 && [string match "FAIL $check:*" $v] ? "WRONG-REASON" : ($rc ? "ERROR" : "MISSED"))}]
    }
    puts [format "%-17s %-9s %-12s %s" $knob $check $tag [string range $v 0 [expr {$ok ? 200 : 600}]]]
    if {!$ok} { incr bad }
}
if {$bad} { puts "FAIL ixsteer6_faults: $bad row(s) not as the table says"; exit 1 }
puts "PASS ixsteer6_faults: every knob caught by its check for its reason; the clean layout passes"
