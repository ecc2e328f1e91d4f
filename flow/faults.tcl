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

# ---- schematic faults of issue M6 (IREF interface, designer's rows) ------
# Copy netlist/ixsteer.spice and ixsteer_unit.spice to build/faults/<name>/
# and apply edits {file regexp replacement}: every edit must hit at least
# once (a patch that silently misses would leave the design unfaulted).
proc patch_netlist {name edits} {
    set d [file join $::B $name]; file delete -force $d; file mkdir $d
    foreach f {ixsteer.spice ixsteer_unit.spice} { set T($f) [ix::slurp $::R/netlist/$f] }
    foreach e $edits {
        lassign $e f re sub
        set n [regsub -all -line -- $re $T($f) $sub T($f)]
        if {$n < 1} { error "fault $name: patch '$re' does not match netlist/$f" }
    }
    foreach f {ixsteer.spice ixsteer_unit.spice} { ix::spit [file join $d $f] $T($f) }
    return [file join $d ixsteer.spice]
}
# run the named benches at the named corners, then the checker on rows
proc bench_check {dut dir benches corners metrics} {
    file delete -force $dir
    set r [step tclsh $::R/flow/run_corners.tcl -view sch -dut $dut -benches $benches \
        -corners $corners -out $dir -jobs 3]
    if {[lindex $r 0]} { return [list 0 "run crashed" {}] }
    set chk [step tclsh $::R/flow/check.tcl -results $dir/results.tsv -views sch \
        -corners $corners -metrics $metrics]
    if {[regexp {run failed} [lindex $chk 2]]} { return [list 0 "run failed" {}] }
    return $chk
}
# the row failed on its value (verdict exactly FAIL, not "FAIL (missing ...)")
proc row_failed {res metric} {
    lassign $res rc v out
    return [expr {$rc != 0 && [regexp -line -- "^$metric\\s+sch\\s.*\\sFAIL\$" $out]}]
}
proc row_line {res metric} {
    foreach l [split [lindex $res 2] \n] { if {[regexp "^$metric\\s" $l]} { return [regsub -all {\s+} $l { }] } }
    return "$metric: no line ([lindex $res 1])"
}
proc f_iref_std_vt {} {
    # the M5 design's standard-Vt sources and reference: IREF pin at 0.15 V
    set dut [patch_netlist iref_std_vt {
        {ixsteer.spice {sky130_fd_pr__pfet_01v8_lvt} sky130_fd_pr__pfet_01v8}
        {ixsteer_unit.spice {sky130_fd_pr__pfet_01v8_lvt} sky130_fd_pr__pfet_01v8}}]
    set c [bench_check $dut [file dirname $dut]/char iref {{sf -40}} iref_v]
    return [list [list iref_v [row_failed $c iref_v] [row_line $c iref_v]]]
}
proc f_ref_2to1 {} {
    # reference drawn twice the unit's width (a 2:1 mirror): with the
    # transistor sink the LSB and full scale are half the contract's
    set dut [patch_netlist ref_2to1 {
        {ixsteer.spice {^(XMREF .*)w=14 } {\1w=28 }}}]
    set c [bench_check $dut [file dirname $dut]/char iref {{tt 27}} {lsb_sink_ua fs_sink_ua}]
    return [list [list lsb_sink [row_failed $c lsb_sink_ua] [row_line $c lsb_sink_ua]] \
                 [list fs_sink [row_failed $c fs_sink_ua] [row_line $c fs_sink_ua]]]
}
proc f_no_replica {} {
    # reference diode-connected directly: its Vds = |Vgs|, the units' = VDD - NS
    set dut [patch_netlist no_replica {
        {ixsteer.spice {^XMRS .*$} {* (planted fault: replica switch removed)}}
        {ixsteer.spice {^XMREF NSR IREF } {XMREF IREF IREF }}}]
    set c [bench_check $dut [file dirname $dut]/char dc_transfer {{sf -40}} gain_sys_pct]
    return [list [list gain_sys [row_failed $c gain_sys_pct] [row_line $c gain_sys_pct]]]
}
proc f_brief_start {} {
    # the brief's starting point: pfet_01v8 3.5/5 sources and reference,
    # reference diode-connected directly: the units leave saturation at 1.62 V
    set dut [patch_netlist brief_start {
        {ixsteer.spice {sky130_fd_pr__pfet_01v8_lvt w=14 l=5} {sky130_fd_pr__pfet_01v8 w=3.5 l=5}}
        {ixsteer_unit.spice {sky130_fd_pr__pfet_01v8_lvt w=14 l=5} {sky130_fd_pr__pfet_01v8 w=3.5 l=5}}
        {ixsteer.spice {^XMRS .*$} {* (planted fault: replica switch removed)}}
        {ixsteer.spice {^XMREF NSR IREF } {XMREF IREF IREF }}}]
    set c [bench_check $dut [file dirname $dut]/char {dc_transfer psrr} {{sf -40}} psrr_dc_db]
    return [list [list psrr_dc [row_failed $c psrr_dc_db] [row_line $c psrr_dc_db]]]
}
proc f_bias_decap_vss {} {
    # a bias decoupling MOS capacitor on IREF tied to VSS instead of VDD
    # (nfet_01v8 80/20, ~14 pF): at 1 MHz VBP no longer follows VDD
    set dut [patch_netlist bias_decap_vss {
        {ixsteer.spice {^\.ends ixsteer$} "XMDCAP VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20\n.ends ixsteer"}}]
    set c [bench_check $dut [file dirname $dut]/char {dc_transfer psrr} {{tt 27}} psrr_1m_db]
    return [list [list psrr_1m [row_failed $c psrr_1m_db] [row_line $c psrr_1m_db]]]
}
proc f_short_source_l {} {
    # sources, reference and dummies shrunk to L 0.5 at the same W/L (1.4/0.5)
    set dut [patch_netlist short_source_l {
        {ixsteer.spice {w=14 l=5} {w=1.4 l=0.5}}
        {ixsteer_unit.spice {w=14 l=5} {w=1.4 l=0.5}}}]
    set c [bench_check $dut [file dirname $dut]/char {dc_transfer rout} {{tt 27}} {rout_fs_mohm inl_10k_lsb}]
    return [list [list rout [row_failed $c rout_fs_mohm] [row_line $c rout_fs_mohm]] \
                 [list inl_10k [row_failed $c inl_10k_lsb] [row_line $c inl_10k_lsb]]]
}
proc f_iref_leaker {} {
    # a pull-down keeper on IREF (to define an unconnected pin) steals
    # reference current: the LSB no longer scales with IREF
    set dut [patch_netlist iref_leaker {
        {ixsteer.spice {^\.ends ixsteer$} "XMLEAK IREF VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20\n.ends ixsteer"}}]
    set c [bench_check $dut [file dirname $dut]/char iref_sens {{tt 27}} iref_sens]
    return [list [list iref_sens [row_failed $c iref_sens] [row_line $c iref_sens]]]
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
    iref_std_vt      "standard-Vt sources/reference (IREF pin)"  iref_v
    ref_2to1         "reference W 28: a 2:1 mirror"              {lsb_sink fs_sink}
    no_replica       "replica switch removed (mirror Vds)"       gain_sys
    brief_start      "brief's 3.5/5 std-Vt sources, no replica"  psrr_dc
    bias_decap_vss   "IREF decap tied to VSS, not VDD"           psrr_1m
    short_source_l   "sources at L 0.5 (same W/L)"               {rout inl_10k}
    iref_leaker      "pull-down keeper on IREF"                  iref_sens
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
