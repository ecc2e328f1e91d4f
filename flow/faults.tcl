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
# The table is the block's: blocks/<block>/faults.tcl (one `fault` entry per
# fault, plus a layout knob in the block's generator or a patch proc there).
source [file join [file dirname [info script]] common.tcl]
set o [ix::opts {-only {} -jobs 3 -child 0} "tclsh flow/faults.tcl ?-only NAME? ?-jobs N?"]
if {![string is integer -strict [dict get $o -jobs]] || [dict get $o -jobs] < 1} {
    ix::usage "tclsh flow/faults.tcl ?-only NAME? ?-jobs N?" "-jobs must be a positive integer"
}
set R $ix::root
set B [ix::bld faults]
set SCH [ix::bnet]

# ---- the fault table -----------------------------------------------------
# fault NAME DESCRIPTION SOURCE CHECKS
#   SOURCE: {layout KNOB ?-merged {A B}?}  generator knob (-merged: the knob
#           shorts two ports; its extraction is C-only and the bench drives
#           the merged port from both drivers through 100 Ohm each), or
#           {proc NAME}  f_NAME builds the faulty copy, returns a context, or
#           {patch EDITS}  copies of the schematic netlists with edits
#           {file regexp replacement}, each of which must hit, or
#           {rewire {R1 C1} {R2 C2}}  a generator bug: a copy of the
#           generator library whose switch rows read the lines of two
#           array cells exchanged (the map and the array untouched)
#   CHECKS: list of {CHECK EXPECT REASON}; CHECK is lvs, drc, wellcheck,
#           lint, pinorder, placement, {spec VIEW METRICS ?-step S? ?-stepkey K?
#           ?-benches B? ?-corner {C T}? ?-form full|short? ?-alsopass ROWS?
#           ?-dcsup {1.8 ..}?} (-step: regexp the metric K, default
#           dnl_worst_step, must match; -alsopass: rows that must pass in the
#           same run; -dcsup: supplies of the DC transfer -- a row held at
#           1.8 V needs only 1.8, and a clocked block's staircase costs one
#           transient per supply)
#           or {checker METRIC}
set ::faults {}
proc fault {name desc source checks} { lappend ::faults [list $name $desc $source $checks] }

# the block's own fault table (and its fault-source procs f_NAME)
source [ix::bpath faults.tcl]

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
    set r [step tclsh [ix::tool layout.tcl] --fault $knob --out $dir]
    if {[lindex $r 0]} { error "generator failed for $knob: [lindex $r 1]" }
    set ctx [dict create dir $dir gds $dir/[ix::b subckt].gds]
    if {[lindex $args 0] eq "-merged"} { dict set ctx merged [lindex $args 1] }
    return $ctx
}
# a copy of the generator library (layout/) in the fault's folder whose
# layout/block.tcl -- the switch rows and their data tracks, not the array
# or the map -- reads the line of cell a for cell b and the other way
# round: the two units are wired to each other's line (issue 28). The
# netlist is the same, so LVS passes; only a trace of the layout sees it.
proc src_rewire {name a b} {
    set dir [file join $::B $name]
    file delete -force $dir; file mkdir $dir/lib
    foreach f [glob [file join $::R layout *.tcl]] { file copy $f $dir/lib }
    set t [ix::slurp $dir/lib/block.tcl]
    if {[regsub -all {\[ix::cell } $t {[ix::cell_wired } t] < 1} { error "layout/block.tcl reads no ix::cell: nothing to rewire" }
    append t [string map [list @A@ $a @B@ $b] {
# planted fault (flow/faults.tcl rewire): cells @A@ and @B@ exchanged
proc ix::cell_wired {r c} {
    set rc [list $r $c]
    if {$rc eq {@A@}} { set rc {@B@} } elseif {$rc eq {@B@}} { set rc {@A@} }
    return [ix::cell {*}$rc]
}
}]
    ix::spit $dir/lib/block.tcl $t
    set r [step tclsh [ix::tool layout.tcl] --lib $dir/lib --out $dir]
    if {[lindex $r 0]} { error "generator failed for rewire $a $b: [lindex $r 1]" }
    return [dict create dir $dir gds $dir/[ix::b subckt].gds]
}
# copies of the block's netlists (blocks/<block>/netlist/*.spice) with
# edits {file regexp replacement}: every edit must hit at least once (a
# patch that silently misses would leave the design unfaulted)
proc src_patch {dir edits} {
    set files [lmap p [glob [ix::bpath netlist *.spice]] {file tail $p}]
    foreach f $files { set T($f) [ix::slurp [ix::bpath netlist $f]] }
    foreach e $edits {
        lassign $e f re sub
        if {![info exists T($f)]} { error "patch names $f, not a netlist of the block" }
        if {[regsub -all -line -- $re $T($f) $sub T($f)] < 1} { error "patch '$re' does not match netlist/$f" }
    }
    foreach f $files { ix::spit [file join $dir $f] $T($f) }
    return [dict create dir $dir net [file join $dir [ix::b netlist]]]
}
proc f_pins_swapped {dir} {
    # two pins of the real extracted netlist swapped (OUTP <-> OUTN)
    set c [ix::b subckt]
    set src [ix::bld layout rc ${c}_rc.spice]
    if {![file exists $src]} { error "no extracted netlist $src (make faults builds it: make extract)" }
    set t [ix::slurp $src]
    if {![regsub "(\\.subckt $c \[^\\n\]*)OUTP OUTN" $t {\1OUTN OUTP} t]} { error "no 'OUTP OUTN' in the .subckt line of $src" }
    ix::spit $dir/${c}_rc.spice $t
    return [dict create dir $dir rc $dir/${c}_rc.spice]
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
# LVS of the fault's layout against the block's schematic; a schematic
# patch (a .subckt line, a device's W) against a copy of the block's
# committed layout (make faults builds it)
proc chk_lvs {ctx} {
    if {[dict exists $ctx gds]} { return [outcome [step tclsh [ix::tool lvs.tcl] [dict get $ctx gds] $::SCH] lvs] }
    set gds [ix::bld layout [ix::b subckt].gds]
    if {![file exists $gds]} { error "no layout $gds (make layout)" }
    file copy -force $gds [file join [dict get $ctx dir] [file tail $gds]]
    outcome [step tclsh [ix::tool lvs.tcl] [file join [dict get $ctx dir] [file tail $gds]] [need $ctx net "schematic netlist"]] lvs
}
proc chk_drc {ctx} { outcome [step tclsh [ix::tool drc.tcl] [need $ctx gds GDS]] drc }
proc chk_wellcheck {ctx} { outcome [step tclsh [ix::tool wellcheck.tcl] [need $ctx gds GDS]] wellcheck }
proc chk_placement {ctx} { outcome [step tclsh [ix::tool placement.tcl] [need $ctx gds GDS]] placement }
proc chk_lint {ctx} { outcome [step tclsh [ix::tool lint.tcl] [need $ctx file "netlist file"]] lint }
proc chk_pinorder {ctx} {
    upvar 1 ctx c
    outcome [step tclsh [ix::tool pinorder.tcl] $::SCH [extracted c]] pinorder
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
    set r [step tclsh [ix::tool extract.tcl] {*}$fl $gds $dir/rc]
    set net $dir/rc/[ix::b subckt]_rc.spice
    if {[lindex $r 0] || ![file exists $net]} { error "extraction failed: [lindex $r 1]" }
    if {[llength $merged]} { set net [adapter $net $merged $dir/[ix::b subckt]_adapted.spice] }
    dict set ctx rc $net
    return $net
}
# the short merges two ports into one (the extracted cell has one pin less).
# Bench adapter: both bench drivers (100 Ohm output resistance, a CMOS
# driver's order) drive the merged net.
proc adapter {net merged out} {
    set t [ix::slurp $net]
    regsub -all {\n\+} $t { } j
    set c [ix::b subckt]
    if {![regexp -line "^\\.subckt $c (.*)\$" $j -> pl]} { error "no .subckt $c in $net" }
    set pl [regexp -all -inline {\S+} $pl]
    set live [lmap m $merged {expr {$m in $pl ? $m : [continue]}}]
    if {[llength $live] != 1} { error "expected one of {$merged} among the extracted pins {$pl}" }
    set nodes [lmap p $pl {expr {$p eq $live ? "DM" : $p}}]
    regsub -all "\\m$c\\M" $t ${c}_flt t
    set a "$t\n.subckt $c [ix::b pins]\nXf $nodes ${c}_flt\n"
    foreach m $merged { append a "Rdrv$m $m DM 100\n" }
    ix::spit $out "$a.ends $c\n"
    return $out
}
# DC transfer at tt 27 of the schematic or extracted fault, then the
# checker on the given rows. fail: every row FAIL on a measured value (and
# the worst DNL at the given code step); a failed run or missing value is
# an error.
proc chk_spec {ctx view metrics args} {
    upvar 1 ctx c
    set a [dict merge {-step {} -benches dc_transfer -corner {tt 27} -form full -stepkey dnl_worst_step -alsopass {} -dcsup {1.8 1.62 1.98}} $args]
    set wantstep [dict get $a -step]; set ct [dict get $a -corner]
    set stepkey [dict get $a -stepkey]; set alsopass [dict get $a -alsopass]
    set dut [expr {$view eq "sch" ? [need $ctx net "schematic netlist"] : [extracted c]}]
    set dir [file join [dict get $ctx dir] char]
    file delete -force $dir
    set r [step tclsh [ix::tool run_corners.tcl] -view $view -dut $dut -benches [dict get $a -benches] \
        -corners [list $ct] -out $dir -jobs 1 -form [dict get $a -form] -dcsup [dict get $a -dcsup]]
    if {[lindex $r 0]} { return [list error "DC run did not complete: [lindex $r 1]"] }
    set res [dict create]
    foreach l [split [ix::slurp $dir/results.tsv] \n] {
        set f [split $l \t]
        if {[llength $f] == 5} { dict set res [lindex $f 3] [lindex $f 4] }
    }
    if {![dict exists $res run_ok] || ![dict get $res run_ok]} {
        return [list error "DC run failed: [expr {[dict exists $res run_error] ? [dict get $res run_error] : {no run_ok}}]"]
    }
    set chk [step tclsh [ix::tool check.tcl] -results $dir/results.tsv -views $view \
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
    set r [step tclsh [ix::tool run_corners.tcl] -view sch -benches compliance \
        -benchdir [need $ctx benchdir "bench directory"] -corners {{tt 27}} -out $dir -jobs 1]
    if {[lindex $r 0]} { return [list error "run did not complete: [lindex $r 1]"] }
    set c [step tclsh [ix::tool check.tcl] -results $dir/results.tsv -views sch \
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
        } elseif {[lindex $source 0] eq "rewire"} {
            set ctx [src_rewire $name {*}[lrange $source 1 end]]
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
        exec sh -c "tclsh [list [ix::tool faults.tcl]] -only $n -child 1 > [list $B/$n.log] 2>&1; echo \$? > [list $B/$n.done]" &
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
