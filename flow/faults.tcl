#!/usr/bin/env tclsh
# flow/faults.tcl -- plant each fault into a copy of the design (a generator
# knob or a patched netlist under build/faults/<name>/, never the committed
# design), run the named checks and require each to end the way the fault
# table says, for the named reason:
#   fail REGEXP  the check exits 1 with its own verdict line (FAIL <check>:)
#                and that line matches REGEXP (the netgen finding, the DRC
#                rule, the spec row with its measured value and code step);
#   pass         the check passes: documents what that check cannot see.
# A crash, a non-converged or singular run, a missing file or a value that
# was never measured is an ERROR of the fault test, never a catch.
# One row per fault; exit 1 unless every fault ends as its table says.
#   tclsh flow/faults.tcl ?-only NAME? ?-jobs N?
# Adding a fault = one `fault` entry below (plus a layout knob in
# layout/ixsteer.tcl or a netlist patch proc here).
source [file join [file dirname [info script]] common.tcl]
set o [ix::opts {-only {} -jobs 3 -child 0} "tclsh flow/faults.tcl ?-only NAME? ?-jobs N?"]
if {![string is integer -strict [dict get $o -jobs]] || [dict get $o -jobs] < 1} {
    ix::usage "tclsh flow/faults.tcl ?-only NAME? ?-jobs N?" "-jobs must be a positive integer"
}
set R $ix::root
set B [file join $R build faults]
set SCH [file join $R netlist ixsteer.spice]

# ---- the fault table -----------------------------------------------------
# fault NAME DESCRIPTION SOURCE CHECKS
#   SOURCE: {layout KNOB ?-merged {A B}?}  generator knob (-merged: the knob
#           shorts two ports; its extraction is C-only and the bench drives
#           the merged port from both drivers through 100 Ohm each), or
#           {proc NAME}  f_NAME builds the faulty copy, returns a context, or
#           {patch EDITS}  copies of the schematic netlists with edits
#           {file regexp replacement}, each of which must hit
#   CHECKS: list of {CHECK EXPECT REASON}; CHECK is lvs, drc, wellcheck,
#           lint, pinorder, {spec VIEW METRICS ?-step S? ?-stepkey K?
#           ?-benches B? ?-corner {C T}? ?-form full|short? ?-alsopass ROWS?}
#           (-step: regexp the metric K, default dnl_worst_step, must match;
#           -alsopass: rows that must pass in the same run)
#           or {checker METRIC}
set ::faults {}
proc fault {name desc source checks} { lappend ::faults [list $name $desc $source $checks] }

fault msb_w25 "MSB 16 units' sources at W 2.5 (schematic)" {proc msb_w25} {
    {{spec sch dnl_lsb -step 16} fail {^dnl_lsb sch \S+ FAIL .*dnl_worst_step 16$}}
}
fault drain_open "one unit's drain via opened (layout)" {layout drain_open} {
    {lvs fail {^FAIL lvs: LVS kit setup: layout net \S+ has no schematic net \(1 pfet_01v8_lvt S/D\)}}
    {{spec ext dnl_lsb} fail {^dnl_lsb ext \S+ FAIL }}
}
fault gate_short_b34 "data buses D3 and D4 shorted on metal3 (layout)" {layout gate_short_b34 -merged {D3 D4}} {
    {lvs fail {^FAIL lvs: LVS kit setup: net D4: nfet_01v8 gate 24 layout vs 16 schematic.*schematic net D3 has no layout net}}
    {{spec ext inl_lsb} fail {^inl_lsb ext \S+ FAIL }}
}
fault poly_space_cut "poly spacing 0.17 below one source (layout)" {layout poly_space_cut} {
    {drc fail {^FAIL drc: DRC magic=[1-9]\d* klayout=[1-9]\d* rules: .*poly\.2}}
}
fault no_guardring "n-tap guard ring removed (layout)" {layout no_guardring} {
    {wellcheck fail {^FAIL wellcheck: guard ring missing: no n-tap}}
}
fault no_nwell_overlap "n-well pulled inside the ring's nsdm (layout)" {layout no_nwell_overlap} {
    {wellcheck fail {^FAIL wellcheck: nsdm not covered: .*enclosure short}}
}
fault lint_w_u "W=14u in a netlist" {proc lint_w_u} {
    {lint fail {^FAIL lint: 1 W/L value\(s\) with a unit suffix: \S*/ixsteer_unit\.spice:\d+: w=14u carries a unit suffix}}
}
fault pins_swapped "extracted .subckt port order OUTP/OUTN swapped" {proc pins_swapped} {
    {pinorder fail {^FAIL pinorder: port position 9: schematic 'OUTP', extracted 'OUTN'}}
}
fault missing_meas "compliance .meas and its echo removed (bench)" {proc missing_meas} {
    {{checker compliance_v} fail {^compliance_v sch .*FAIL \(missing at tt 27\)$}}
}
fault dummy_w12 "one dummy drawn W 12 instead of 14 (layout)" {layout dummy_w12} {
    {lvs fail {^FAIL lvs: LVS devices setup: property w: layout pfet_01v8_lvt X\d+ at \(0\.00,0\.00\) um w=12 vs schematic MDUM\d+ w=14}}
    {wellcheck pass {}}
}
fault dummy_gate_bias "a dummy's gate tied to IREF, the bias net (layout)" {layout dummy_gate_bias} {
    {lvs fail {^FAIL lvs: LVS kit setup: net IREF: pfet_01v8_lvt gate 33 layout vs 32 schematic}}
}
fault short_d2d3 "metal3 short between the D2 and D3 buses (layout)" {layout short_d2d3 -merged {D2 D3}} {
    {lvs fail {^FAIL lvs: LVS kit setup: net D3: .*gate 12 layout vs 8 schematic.*schematic net D2 has no layout net}}
    {{spec ext {inl_lsb dnl_lsb}} fail {^inl_lsb ext \S+ FAIL .*dnl_lsb ext \S+ FAIL }}
}
fault gate_open_msb "one MSB unit's gate contact removed: floating gate (layout)" {layout gate_open_msb} {
    {lvs fail {^FAIL lvs: LVS kit setup: layout net \S+ has no schematic net \(1 pfet_01v8_lvt gate\); net IREF: pfet_01v8_lvt gate 31 layout vs 32 schematic}}
    {{spec ext dnl_lsb -step 16} fail {^dnl_lsb ext \S+ FAIL .*dnl_worst_step 16$}}
}
fault outpn_labels "OUTP and OUTN pin labels swapped (layout)" {layout outpn_labels} {
    {lvs fail {^FAIL lvs: LVS kit setup: pin: layout 'OUTN' vs schematic 'OUTP'; pin: layout 'OUTP' vs schematic 'OUTN'}}
    {{spec ext {lsb_ua offset_lsb}} fail {^lsb_ua ext -\S+ FAIL .*offset_lsb ext -\S+ FAIL }}
    {pinorder pass {}}
}

# M6: the IREF interface and the designer's rows (schematic patches)
fault iref_std_vt "standard-Vt sources and reference (the M5 devices)" {patch {
        {ixsteer.spice {sky130_fd_pr__pfet_01v8_lvt} sky130_fd_pr__pfet_01v8}
        {ixsteer_unit.spice {sky130_fd_pr__pfet_01v8_lvt} sky130_fd_pr__pfet_01v8}}} {
    {{spec sch iref_v -benches iref -corner {sf -40}} fail {^iref_v sch \S+ FAIL at sf -40}}
}
fault ref_2to1 "reference drawn W 28: a 2:1 mirror" {patch {
        {ixsteer.spice {^(XMREF .*)w=14 } {\1w=28 }}}} {
    {{spec sch {lsb_sink_ua fs_sink_ua} -benches iref} fail {^lsb_sink_ua sch \S+ FAIL .*fs_sink_ua sch \S+ FAIL }}
}
fault no_replica "replica switch removed: reference Vds = |Vgs|" {patch {
        {ixsteer.spice {^XMRS .*$} {* (planted fault: replica switch removed)}}
        {ixsteer.spice {^XMREF NSR IREF } {XMREF IREF IREF }}}} {
    {{spec sch gain_sys_pct -corner {sf -40}} fail {^gain_sys_pct sch -\S+ FAIL at sf -40}}
}
fault brief_start "brief's 3.5/5 std-Vt sources, no replica" {patch {
        {ixsteer.spice {sky130_fd_pr__pfet_01v8_lvt w=14 l=5} {sky130_fd_pr__pfet_01v8 w=3.5 l=5}}
        {ixsteer_unit.spice {sky130_fd_pr__pfet_01v8_lvt w=14 l=5} {sky130_fd_pr__pfet_01v8 w=3.5 l=5}}
        {ixsteer.spice {^XMRS .*$} {* (planted fault: replica switch removed)}}
        {ixsteer.spice {^XMREF NSR IREF } {XMREF IREF IREF }}}} {
    {{spec sch psrr_dc_db -benches {dc_transfer psrr} -corner {sf -40}} fail {^psrr_dc_db sch \S+ FAIL at sf -40}}
}
fault bias_decap_vss "IREF decoupling cap tied to VSS, not VDD" {patch {
        {ixsteer.spice {^\.ends ixsteer$} "XMDCAP VSS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=20\n.ends ixsteer"}}} {
    {{spec sch psrr_1m_db -benches {dc_transfer psrr}} fail {^psrr_1m_db sch \S+ FAIL }}
}
fault short_source_l "sources at L 0.5, same W/L (low output resistance)" {patch {
        {ixsteer.spice {w=14 l=5} {w=1.4 l=0.5}}
        {ixsteer_unit.spice {w=14 l=5} {w=1.4 l=0.5}}}} {
    {{spec sch {rout_fs_mohm inl_10k_lsb} -benches {dc_transfer rout}} fail {^rout_fs_mohm sch \S+ FAIL .*inl_10k_lsb sch \S+ FAIL }}
}
fault iref_leaker "pull-down keeper on IREF steals reference current" {patch {
        {ixsteer.spice {^\.ends ixsteer$} "XMLEAK IREF VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20\n.ends ixsteer"}}} {
    {{spec sch iref_sens -benches iref_sens} fail {^iref_sens sch \S+ FAIL }}
}

# M6 items 1-3: the dynamic rows (schematic patches; transient bench, CI
# short form). The MSB bus (D4) reaches its 16 units through a two-inverter
# buffer drawn too weak: at L 0.3 it delays D4 by ~500 ps (tt 27), at L 2
# by ~5 ns. The old rows (settling, SNDR of the settled samples) pass both
# (-alsopass): only the rows measured against the ideal step see them.
proc msb_buffer {l} {
    set b {}
    foreach {n in out} {A D4 D4X B D4X D4S} {
        append b "XMSL${n}P $out $in VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=$l\n"
        append b "XMSL${n}N $out $in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=$l\n"
    }
    return [list {ixsteer.spice {^(XU4_\d+ VDD VSS IREF) D4 } {\1 D4S }} \
                 [list ixsteer.spice {^\.ends ixsteer$} "* planted fault: slow MSB buffer\n$b.ends ixsteer"]]
}
fault msb_late500 "MSB bus through a slow buffer (L 0.3): D4 ~500 ps late" [list patch [msb_buffer 0.3]] {
    {{spec sch {glitch_diff_pvs glitch_skew_ps sndr_ct_loss_db} -benches {dc_transfer transient} -form short -stepkey glitch_worst_step -step {15to16|16to15} -alsopass {settle_ns sndr_db}}
        fail {^glitch_diff_pvs sch -?\S+ FAIL at tt 27; glitch_skew_ps sch \S+ FAIL at tt 27; sndr_ct_loss_db sch \S+ FAIL at tt 27; glitch_worst_step 1[56]to1[56]}}
}
fault msb_driver_weak "MSB bus buffer at L 2: D4 ~5 ns late" [list patch [msb_buffer 2]] {
    {{spec sch sndr_mid_loss_db -benches {dc_transfer transient} -form short -alsopass {settle_ns sndr_db}}
        fail {^sndr_mid_loss_db sch \S+ FAIL at tt 27}}
}

# ---- running a flow step ---------------------------------------------------
# returns {rc verdict output}: verdict = the last line starting PASS/FAIL
proc step {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    set v ""
    foreach l [split $out \n] { if {[regexp {^(PASS|FAIL)} $l]} { set v $l } }
    return [list $rc $v $out]
}
# a check script's outcome: pass (rc 0, a PASS line), fail (rc 1, a FAIL
# line of that script), else error (crash, no verdict)
proc outcome {res script} {
    lassign $res rc v out
    if {$rc == 0 && [string match PASS* $v]} { return [list pass $v] }
    if {$rc != 0 && [string match "FAIL $script:*" $v]} { return [list fail $v] }
    set last [lindex [split [string trim $out] \n] end]
    return [list error "exit $rc, no verdict line: [string range $last 0 150]"]
}

# ---- fault sources -------------------------------------------------------
# each returns a context dict: dir, and gds | net (schematic) | file | rc
proc src_layout {name knob args} {
    set dir [file join $::B $name]
    file delete -force $dir
    set r [step tclsh $::R/flow/layout.tcl --fault $knob --out $dir]
    if {[lindex $r 0]} { error "generator failed for $knob: [lindex $r 1]" }
    set ctx [dict create dir $dir gds $dir/ixsteer.gds]
    if {[lindex $args 0] eq "-merged"} { dict set ctx merged [lindex $args 1] }
    return $ctx
}
proc f_msb_w25 {dir} {
    # the 16 MSB units' sources at W 2.5 (patched copy of the schematic)
    set unit [ix::slurp $::R/netlist/ixsteer_unit.spice]
    regsub {\.subckt ixsteer_unit } $unit {.subckt ixsteer_unit_w25 } u2
    regsub {(XMCS [^\n]*)w=14} $u2 {\1w=2.5} u2
    regsub {\.ends ixsteer_unit} $u2 {.ends ixsteer_unit_w25} u2
    ix::spit $dir/ixsteer_unit.spice "$unit\n$u2"
    set top [ix::slurp $::SCH]
    regsub -all -line {^(XU4_\d+ .*) ixsteer_unit$} $top {\1 ixsteer_unit_w25} top
    ix::spit $dir/ixsteer.spice $top
    return [dict create dir $dir net $dir/ixsteer.spice]
}
# copies of netlist/ixsteer.spice and ixsteer_unit.spice with edits
# {file regexp replacement}: every edit must hit at least once (a patch that
# silently misses would leave the design unfaulted)
proc src_patch {dir edits} {
    foreach f {ixsteer.spice ixsteer_unit.spice} { set T($f) [ix::slurp $::R/netlist/$f] }
    foreach e $edits {
        lassign $e f re sub
        if {[regsub -all -line -- $re $T($f) $sub T($f)] < 1} { error "patch '$re' does not match netlist/$f" }
    }
    foreach f {ixsteer.spice ixsteer_unit.spice} { ix::spit [file join $dir $f] $T($f) }
    return [dict create dir $dir net [file join $dir ixsteer.spice]]
}
proc f_lint_w_u {dir} {
    set t [ix::slurp $::R/netlist/ixsteer_unit.spice]
    regsub {(XMCS [^\n]*)w=14} $t {\1w=14u} t
    ix::spit $dir/ixsteer_unit.spice $t
    return [dict create dir $dir file $dir/ixsteer_unit.spice]
}
proc f_pins_swapped {dir} {
    # two pins of the real extracted netlist swapped (OUTP <-> OUTN)
    set src $::R/build/layout/rc/ixsteer_rc.spice
    if {![file exists $src]} { error "no extracted netlist $src (make faults builds it: make extract)" }
    set t [ix::slurp $src]
    if {![regsub {(\.subckt ixsteer [^\n]*)OUTP OUTN} $t {\1OUTN OUTP} t]} { error "no 'OUTP OUTN' in the .subckt line of $src" }
    ix::spit $dir/ixsteer_rc.spice $t
    return [dict create dir $dir rc $dir/ixsteer_rc.spice]
}
proc f_missing_meas {dir} {
    # the compliance bench with its .meas (and the lines that print its
    # result) removed: the run completes, the value is simply never
    # measured, and the checker must report compliance_v missing (FAIL)
    file mkdir $dir/bench
    foreach f [glob $::R/bench/*.spice] { file copy $f $dir/bench }
    set t [ix::slurp $dir/bench/compliance.spice]
    foreach pat {{^\s*meas dc cp_vcomp .*$} {^\s*let vcomp = cp_vcomp.*$} {^\s*echo "@@ compliance_v_.*$}} {
        if {![regsub -line $pat $t {* (planted fault: removed)} t]} {
            error "no line '$pat' in bench/compliance.spice"
        }
    }
    ix::spit $dir/bench/compliance.spice $t
    return [dict create dir $dir benchdir $dir/bench]
}

# ---- checks ----------------------------------------------------------------
# each returns {outcome line}; outcome pass | fail | error
proc need {ctx key what} {
    if {![dict exists $ctx $key]} { error "this fault has no $what for the check" }
    return [dict get $ctx $key]
}
proc chk_lvs {ctx} { outcome [step tclsh $::R/flow/lvs.tcl [need $ctx gds GDS] $::SCH] lvs }
proc chk_drc {ctx} { outcome [step tclsh $::R/flow/drc.tcl [need $ctx gds GDS]] drc }
proc chk_wellcheck {ctx} { outcome [step tclsh $::R/flow/wellcheck.tcl [need $ctx gds GDS]] wellcheck }
proc chk_lint {ctx} { outcome [step tclsh $::R/flow/lint.tcl [need $ctx file "netlist file"]] lint }
proc chk_pinorder {ctx} {
    upvar 1 ctx c
    outcome [step tclsh $::R/flow/pinorder.tcl $::SCH [extracted c]] pinorder
}
# the extracted netlist of the fault (extracted once per fault); C-only with
# a bench adapter when the fault merges two ports
proc extracted {ctxvar} {
    upvar 1 $ctxvar ctx
    if {[dict exists $ctx rc]} { return [dict get $ctx rc] }
    set gds [need $ctx gds "GDS or extracted netlist"]
    set dir [dict get $ctx dir]
    set merged [expr {[dict exists $ctx merged] ? [dict get $ctx merged] : {}}]
    set fl [expr {[llength $merged] ? {--nores --nosmoke} : {--nosmoke}}]
    set r [step tclsh $::R/flow/extract.tcl {*}$fl $gds $dir/rc]
    set net $dir/rc/ixsteer_rc.spice
    if {[lindex $r 0] || ![file exists $net]} { error "extraction failed: [lindex $r 1]" }
    if {[llength $merged]} { set net [adapter $net $merged $dir/ixsteer_adapted.spice] }
    dict set ctx rc $net
    return $net
}
# the short merges two ports into one (the extracted cell has one pin less).
# Bench adapter: both bench drivers (100 Ohm output resistance, a CMOS
# driver's order) drive the merged net.
proc adapter {net merged out} {
    set t [ix::slurp $net]
    regsub -all {\n\+} $t { } j
    if {![regexp -line {^\.subckt ixsteer (.*)$} $j -> pl]} { error "no .subckt ixsteer in $net" }
    set pl [regexp -all -inline {\S+} $pl]
    set live [lmap m $merged {expr {$m in $pl ? $m : [continue]}}]
    if {[llength $live] != 1} { error "expected one of {$merged} among the extracted pins {$pl}" }
    set nodes [lmap p $pl {expr {$p eq $live ? "DM" : $p}}]
    regsub -all {\mixsteer\M} $t ixsteer_flt t
    set a "$t\n.subckt ixsteer VDD VSS IREF D0 D1 D2 D3 D4 OUTP OUTN\nXf $nodes ixsteer_flt\n"
    foreach m $merged { append a "Rdrv$m $m DM 100\n" }
    ix::spit $out "$a.ends ixsteer\n"
    return $out
}
# DC transfer at tt 27 of the schematic or extracted fault, then the
# checker on the given rows. fail: every row FAIL on a measured value (and
# the worst DNL at the given code step); a failed run or missing value is
# an error.
proc chk_spec {ctx view metrics args} {
    upvar 1 ctx c
    set a [dict merge {-step {} -benches dc_transfer -corner {tt 27} -form full -stepkey dnl_worst_step -alsopass {}} $args]
    set wantstep [dict get $a -step]; set ct [dict get $a -corner]
    set stepkey [dict get $a -stepkey]; set alsopass [dict get $a -alsopass]
    set dut [expr {$view eq "sch" ? [need $ctx net "schematic netlist"] : [extracted c]}]
    set dir [file join [dict get $ctx dir] char]
    file delete -force $dir
    set r [step tclsh $::R/flow/run_corners.tcl -view $view -dut $dut -benches [dict get $a -benches] \
        -corners [list $ct] -out $dir -jobs 1 -form [dict get $a -form]]
    if {[lindex $r 0]} { return [list error "DC run did not complete: [lindex $r 1]"] }
    set res [dict create]
    foreach l [split [ix::slurp $dir/results.tsv] \n] {
        set f [split $l \t]
        if {[llength $f] == 5} { dict set res [lindex $f 3] [lindex $f 4] }
    }
    if {![dict exists $res run_ok] || ![dict get $res run_ok]} {
        return [list error "DC run failed: [expr {[dict exists $res run_error] ? [dict get $res run_error] : {no run_ok}}]"]
    }
    set chk [step tclsh $::R/flow/check.tcl -results $dir/results.tsv -views $view \
        -corners [list $ct] -metrics [concat $metrics $alsopass]]
    set parts {}; set all 1
    # rows that must still pass: the fault is one only the named rows see
    foreach m $alsopass {
        set row [lsearch -inline -regexp [split [lindex $chk 2] \n] "^$m\\s+$view\\s"]
        if {![regexp "\\s(\\S+)\\s+$ct\\s+\\S+\\s+(pass|FAIL.*)\$" $row -> v verdict]} {
            return [list error "no checker row for $m: [string range $row 0 100]"]
        }
        if {$verdict ne "pass"} { return [list error "$m should pass and does not ($v $verdict): the fault is not the one planted"] }
    }
    foreach m $metrics {
        set row [lsearch -inline -regexp [split [lindex $chk 2] \n] "^$m\\s+$view\\s"]
        if {![regexp "\\s(\\S+)\\s+$ct\\s+\\S+\\s+(pass|FAIL.*)\$" $row -> v verdict]} {
            return [list error "no checker row for $m: [string range $row 0 100]"]
        }
        if {$verdict ne "FAIL" && $verdict ne "pass"} { return [list error "$m: $verdict"] }
        if {$verdict ne "FAIL"} { set all 0 }
        lappend parts "$m $view $v $verdict at $ct"
    }
    set line [join $parts "; "]
    if {$wantstep ne {}} {
        set s [expr {[dict exists $res $stepkey] ? [dict get $res $stepkey] : "missing"}]
        append line "; $stepkey $s"
        if {![regexp "^($wantstep)\$" $s]} { set all 0 }
    }
    if {[llength $alsopass]} { append line "; still pass: $alsopass" }
    return [list [expr {$all ? "fail" : "pass"}] $line]
}
# the checker itself on a run whose bench lost its .meas
proc chk_checker {ctx metric} {
    set dir [file join [dict get $ctx dir] char]
    file delete -force $dir
    set r [step tclsh $::R/flow/run_corners.tcl -view sch -benches compliance \
        -benchdir [need $ctx benchdir "bench directory"] -corners {{tt 27}} -out $dir -jobs 1]
    if {[lindex $r 0]} { return [list error "run did not complete: [lindex $r 1]"] }
    set c [step tclsh $::R/flow/check.tcl -results $dir/results.tsv -views sch \
        -corners {{tt 27}} -metrics $metric]
    set row [lsearch -inline -regexp [split [lindex $c 2] \n] "^$metric\\s+sch\\s"]
    if {[lindex $c 0] == 0 || $row eq ""} { return [list pass $row] }
    regsub -all {\s+} $row { } row
    return [list fail $row]
}

# ---- one fault ---------------------------------------------------------------
# returns {ok row}: ok 1 when every check ended as the table says
proc run_fault {entry} {
    lassign $entry name desc source checks
    set t0 [clock seconds]
    set dir [file join $::B $name]
    set ok 1; set got {}; set det {}
    if {[catch {
        if {[lindex $source 0] eq "layout"} {
            set ctx [src_layout $name {*}[lrange $source 1 end]]
        } else {
            file delete -force $dir; file mkdir $dir
            if {[lindex $source 0] eq "patch"} {
                set ctx [src_patch $dir [lindex $source 1]]
            } else {
                set ctx [f_[lindex $source 1] $dir]
            }
        }
    } err]} {
        set ctx {}; set srcerr $err
    }
    foreach ch $checks {
        lassign $ch check expect reason
        set cname [lindex $check 0]
        if {[info exists srcerr]} {
            set oc [list error "fault not built: $srcerr"]
        } elseif {[catch {chk_$cname $ctx {*}[lrange $check 1 end]} oc]} {
            set oc [list error $oc]
        }
        lassign $oc st line
        regsub -all {\s+} [string trim $line] { } line
        if {$expect eq "pass"} {
            set hit [expr {$st eq "pass"}]
            set tag [expr {$hit ? "passes" : ($st eq "error" ? "ERROR" : "FAILS")}]
        } else {
            set hit [expr {$st eq "fail" && [regexp -- $reason $line]}]
            set tag [expr {$hit ? "caught" : ($st eq "error" ? "ERROR" : ($st eq "fail" ? "WRONG-REASON" : "MISSED"))}]
        }
        if {!$hit} { set ok 0 }
        lappend got "$cname:$tag"
        lappend det "$cname: [string range $line 0 [expr {$hit ? 160 : 400}]]"
    }
    set exp [join [lmap ch $checks {expr {[lindex $ch 1] eq "pass" ? "[lindex $ch 0 0](pass)" : [lindex $ch 0 0]}}] +]
    set row [format "%-17s %-4s %-58s %-22s %4ds  %s\n%17s      %s" $name [expr {$ok ? "yes" : "NO"}] \
        $desc $exp [expr {[clock seconds] - $t0}] [join $got " "] "" [join $det "\n                       "]]
    return [list $ok $row]
}

file mkdir $B
set sel [lmap f $::faults {expr {[dict get $o -only] eq "" || [lindex $f 0] eq [dict get $o -only] ? $f : [continue]}}]
if {![llength $sel]} { ix::die "no fault named '[dict get $o -only]' (faults: [lmap f $::faults {lindex $f 0}])" }

# child mode: one fault, its result in <B>/<name>.row
if {[dict get $o -child]} {
    lassign [run_fault [lindex $sel 0]] ok row
    ix::spit [file join $B [lindex $sel 0 0].row] "$ok\n$row\n"
    exit 0
}
# faults in parallel, -jobs at a time (each runs at most one ngspice)
ix::pdk
set pending [lmap f $sel {lindex $f 0}]
set running {}
set t00 [clock seconds]
while {[llength $pending] || [llength $running]} {
    while {[llength $running] < [dict get $o -jobs] && [llength $pending]} {
        set n [lindex $pending 0]; set pending [lrange $pending 1 end]
        file delete -force [file join $B $n.row] [file join $B $n.done]
        exec sh -c "tclsh [list $R/flow/faults.tcl] -only $n -child 1 > [list $B/$n.log] 2>&1; echo \$? > [list $B/$n.done]" &
        lappend running $n
    }
    after 500
    set still {}
    foreach n $running {
        if {[file exists [file join $B $n.done]]} { puts "  done: $n" } else { lappend still $n }
    }
    set running $still
}
set rows {}; set bad 0
foreach f $sel {
    set n [lindex $f 0]
    set rf [file join $B $n.row]
    if {![file exists $rf]} {
        incr bad
        lappend rows [format "%-17s %-4s fault test crashed: %s" $n NO [string range [ix::slurp [file join $B $n.log]] 0 300]]
        continue
    }
    set t [ix::slurp $rf]
    set ok [string index $t 0]
    if {!$ok} { incr bad }
    lappend rows [string trimright [string range $t 2 end]]
}
set hdr [format "%-17s %-4s %-58s %-22s %5s  %s" fault ok description "checks (must fail)" time "outcome"]
set text "$hdr\n[string repeat - [string length $hdr]]\n[join $rows \n]\n"
append text "\nfaults: [expr {[llength $rows] - $bad}] of [llength $rows] end as the table says ([expr {[clock seconds] - $t00}] s)\n"
ix::spit [file join $B faults.txt] $text
puts "\n$text"
if {$bad} { puts "FAIL faults: $bad of [llength $rows] not caught as the table says (see $B/<name>.log)"; exit 1 }
puts "PASS faults: all [llength $rows] caught by the named check for the named reason"
