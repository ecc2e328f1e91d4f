#!/usr/bin/env tclsh
# flow/faults.tcl -- plant every fault of the brief into a copy of the design
# (generator knobs or patches under build/faults/, never the committed
# design), run the checks, and require that the named check fails for the
# named reason. A crash or a missing file is NOT counted as caught: each
# step must print its own FAIL verdict. One row per fault; exit 1 unless
# every fault is caught.
#   tclsh flow/faults.tcl [-only NAME]
source [file join [file dirname [info script]] common.tcl]
array set opt {-only {}}
array set opt $argv
set R $ix::root
set B [file join $R build faults]

# run a flow step; returns {rc verdict-line output}
proc step {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    set v ""
    foreach l [split $out \n] { if {[regexp {^(PASS|FAIL)} $l]} { set v $l } }
    return [list $rc $v $out]
}
# a check "caught" the fault when it exited 1 with a FAIL line matching pat
proc caught {res pat} {
    lassign $res rc v out
    return [expr {$rc != 0 && [string match FAIL* $v] && [regexp -- $pat $out]}]
}
# DC transfer (tt 27) of a netlist, then the checker on the given rows
proc dc_check {dut dir view metrics} {
    file delete -force $dir
    set r [step tclsh $::R/flow/run_corners.tcl -view $view -dut $dut -benches dc_transfer \
        -corners {{tt 27}} -out $dir]
    if {[lindex $r 0]} { return [list 0 "DC run crashed" {}] }
    set chk [step tclsh $::R/flow/check.tcl -results $dir/results.tsv -views $view \
        -corners {{tt 27}} -metrics $metrics]
    # a failed run (run_ok 0) is a crash, not a caught fault
    if {[regexp {run failed} [lindex $chk 2]]} { return [list 0 "DC run failed" {}] }
    return $chk
}
proc layout_fault {knob} {
    set dir [file join $::B $knob]
    set r [step tclsh $::R/flow/layout.tcl --fault $knob --out $dir]
    if {[lindex $r 0]} { error "generator failed for $knob: [lindex $r 1]" }
    return $dir/ixsteer.gds
}

# ---- the faults ---------------------------------------------------------
# each proc returns a list of {check caught? detail}
proc f_msb_w25 {} {
    # schematic: the 16 MSB units' sources at W 2.5 (patched copy)
    set d [file join $::B msb_w25]; file mkdir $d
    set unit [ix::slurp $::R/netlist/ixsteer_unit.spice]
    regsub {\.subckt ixsteer_unit } $unit {.subckt ixsteer_unit_w25 } u2
    regsub {(XMCS [^\n]*)w=14} $u2 {\1w=2.5} u2
    regsub {\.ends ixsteer_unit} $u2 {.ends ixsteer_unit_w25} u2
    ix::spit $d/ixsteer_unit.spice "$unit\n$u2"
    set top [ix::slurp $::R/netlist/ixsteer.spice]
    regsub -all -line {^(XU4_\d+ .*) ixsteer_unit$} $top {\1 ixsteer_unit_w25} top
    ix::spit $d/ixsteer.spice $top
    set c [dc_check $d/ixsteer.spice $d/char sch dnl_lsb]
    set step {}
    catch { regexp -line {dnl_worst_step\t(\S+)} [ix::slurp $d/char/results.tsv] -> step }
    set ok [expr {[caught $c {dnl_lsb\s+sch.*FAIL}] && $step == 16}]
    return [list [list DNL $ok "worst DNL at step ${step}"]]
}
proc f_drain_open {} {
    set gds [layout_fault drain_open]
    set lvs [step tclsh $::R/flow/lvs.tcl $gds $::R/netlist/ixsteer.spice]
    set ex [step tclsh $::R/flow/extract.tcl $gds]
    set dn [list 0 "extraction failed" {}]
    if {![lindex $ex 0] || [file exists [file dirname $gds]/rc/ixsteer_rc.spice]} {
        set dn [dc_check [file dirname $gds]/rc/ixsteer_rc.spice [file dirname $gds]/char ext dnl_lsb]
    }
    return [list [list LVS [caught $lvs {do not match|pin matching|FAIL}] [lindex $lvs 1]] \
                 [list DNL [caught $dn {dnl_lsb\s+ext.*FAIL}] [lindex $dn 1]]]
}
proc f_gate_short_b34 {} {
    set gds [layout_fault gate_short_b34]
    set d [file dirname $gds]
    set lvs [step tclsh $::R/flow/lvs.tcl $gds $::R/netlist/ixsteer.spice]
    # Magic's extresist segfaults on the shorted ports: this fault netlist is
    # extracted with capacitance only (--nores)
    set ex [step tclsh $::R/flow/extract.tcl --nores --nosmoke $gds]
    set dn [list 0 "extraction failed: [lindex $ex 1]" {}]
    set net $d/rc/ixsteer_rc.spice
    if {![lindex $ex 0] && [file exists $net]} {
        # the short merges D3 into D4, so the extracted cell has 9 ports.
        # Bench adapter: the D3 and D4 drivers (100 Ohm output resistance,
        # a CMOS driver's order) both drive the merged gate net.
        set t [ix::slurp $net]
        regsub -all {\mixsteer\M} $t ixsteer_flt t
        ix::spit $d/ixsteer_flt.spice "$t\n.subckt ixsteer VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN
Xf VDD VSS IREF D0 D1 D2 D34 OUTP OUTN ixsteer_flt
Rdrv3 D3 D34 100
Rdrv4 D4 D34 100
.ends ixsteer\n"
        set dn [dc_check $d/ixsteer_flt.spice $d/char ext inl_lsb]
    }
    return [list [list LVS [caught $lvs {do not match|pin matching|FAIL}] [lindex $lvs 1]] \
                 [list INL [caught $dn {inl_lsb\s+ext.*FAIL}] [lindex $dn 1]]]
}
proc f_poly_space_cut {} {
    set gds [layout_fault poly_space_cut]
    set drc [step tclsh $::R/flow/drc.tcl $gds]
    return [list [list DRC [caught $drc {poly\.2}] [lindex $drc 1]]]
}
proc f_no_guardring {} {
    set gds [layout_fault no_guardring]
    set w [step tclsh $::R/flow/wellcheck.tcl $gds]
    return [list [list wellcheck [caught $w {guard ring}] [lindex $w 1]]]
}
proc f_no_nwell_overlap {} {
    set gds [layout_fault no_nwell_overlap]
    set w [step tclsh $::R/flow/wellcheck.tcl $gds]
    return [list [list wellcheck [caught $w {nsdm}] [lindex $w 1]]]
}
proc f_lint_w_u {} {
    # a W with a unit suffix planted in a copy of the unit netlist
    set d [file join $::B lint]; file mkdir $d
    set t [ix::slurp $::R/netlist/ixsteer_unit.spice]
    regsub {(XMCS [^\n]*)w=14} $t {\1w=14u} t
    ix::spit $d/ixsteer_unit.spice $t
    set l [step tclsh $::R/flow/lint.tcl $d/ixsteer_unit.spice]
    return [list [list lint [caught $l {w=14u}] [lindex $l 1]]]
}
proc f_pins_swapped {} {
    # two pins of the real extracted netlist swapped (OUTP <-> OUTN)
    set src $::R/build/layout/rc/ixsteer_rc.spice
    if {![file exists $src]} { return [list [list pinorder 0 "no extracted netlist (run make extract)"]] }
    set d [file join $::B pins]; file mkdir $d
    set t [ix::slurp $src]
    regsub {(\.subckt ixsteer [^\n]*)OUTP OUTN} $t {\1OUTN OUTP} t
    ix::spit $d/ixsteer_rc.spice $t
    set p [step tclsh $::R/flow/pinorder.tcl $::R/netlist/ixsteer.spice $d/ixsteer_rc.spice]
    return [list [list pinorder [caught $p {position 9}] [lindex $p 1]]]
}
proc f_missing_meas {} {
    # the compliance bench with its .meas removed: the checker must report
    # compliance_v missing (FAIL), not pass
    set d [file join $::B missing_meas]; file delete -force $d; file mkdir $d/bench
    foreach f [glob $::R/bench/*.spice] { file copy $f $d/bench }
    set t [ix::slurp $d/bench/compliance.spice]
    regsub -line {^\s*meas dc cp_vcomp .*$} $t {* (planted fault: .meas removed)} t
    ix::spit $d/bench/compliance.spice $t
    set r [step tclsh $::R/flow/run_corners.tcl -view sch -benches compliance -benchdir $d/bench \
        -corners {{tt 27}} -out $d/char]
    set c [step tclsh $::R/flow/check.tcl -results $d/char/results.tsv -views sch \
        -corners {{tt 27}} -metrics compliance_v]
    return [list [list checker [caught $c {compliance_v.*missing at tt 27}] [lindex $c 1]]]
}

set faults {
    msb_w25          "MSB 16 units at W 2.5 (schematic)"        DNL
    drain_open       "one unit's drain opened (layout)"          {LVS DNL}
    gate_short_b34   "gates of bits 3 and 4 shorted (layout)"    {LVS INL}
    poly_space_cut   "one poly spacing cut (layout)"             DRC
    no_guardring     "guard ring removed (layout)"               wellcheck
    no_nwell_overlap "n-well overlap of ring nsdm removed"       wellcheck
    lint_w_u         "W=14u in a netlist"                        lint
    pins_swapped     "extracted OUTP/OUTN swapped"               pinorder
    missing_meas     "a .meas result missing"                    checker
}
file mkdir $B
set rows {}; set missed 0
foreach {name desc expect} $faults {
    if {$opt(-only) ne "" && $name ne $opt(-only)} continue
    set t0 [clock seconds]
    if {[catch {f_$name} res]} { set res [list [list error 0 $res]] }
    set got {}; set ok 1; set det {}
    foreach e $expect {
        set hit 0
        foreach r $res { if {[lindex $r 0] eq $e && [lindex $r 1]} { set hit 1 } }
        if {$hit} { lappend got $e } else { set ok 0 }
    }
    foreach r $res { lappend det "[lindex $r 0]: [string range [lindex $r 2] 0 70]" }
    if {!$ok} { incr missed }
    lappend rows [format "%-17s %-40s %-14s %-14s %-4s %3ds  %s" $name $desc [join $expect +] \
        [expr {$got eq {} ? "-" : [join $got +]}] [expr {$ok ? "yes" : "NO"}] \
        [expr {[clock seconds] - $t0}] [join $det { | }]]
    puts [lindex $rows end]
}
set text [format "%-17s %-40s %-14s %-14s %-4s %4s  %s\n" fault description "must fail" "failed" caught time detail]
append text [join $rows \n]\n
append text "\nfaults: [expr {[llength $rows] - $missed}] of [llength $rows] caught\n"
ix::spit [file join $B faults.txt] $text
puts "\n$text"
if {$missed} { puts "FAIL faults: $missed not caught"; exit 1 }
puts "PASS faults: all [llength $rows] caught"
