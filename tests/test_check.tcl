# tests/test_check.tcl -- the checker must pass a complete in-limit result
# set, and fail (a) a missing metric, (b) an out-of-limit value, (c) a
# failed run, naming the row, and (d) a run whose recorded set-up is not
# its corner's (flow/char/audit.tcl). Results are synthesised in
# build/test/; a good run's set-up is the corner's own (its witness
# currents from audit::reference) and the table's spec::conditions.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
source [ix::tool spec.tcl]
source [ix::tool audit.tcl]

# an in-limit value for a row: midpoint, or half the max, or min + 1
proc good {row} {
    set mn [dict get $row min]; set mx [dict get $row max]
    if {$mn ne {} && $mx ne {}} { return [expr {($mn + $mx) / 2.0}] }
    if {$mx ne {}} { return [expr {$mx / 2.0}] }
    return [expr {$mn + 1.0}]
}
# the set-up rows of a run that simulated what its name says
proc good_setup {c t} {
    set k $spec::conditions
    set w [audit::reference $c $t]
    set s [list setup_lib $c setup_temp $t setup_wit_n [dict get $w n] setup_wit_p [dict get $w p] \
        setup_dut [file normalize [ix::bnet]] setup_dut_r 0 setup_dut_c 0 setup_duts 1 \
        setup_vdd [dict get $k vdd] setup_iref [dict get $k iref] setup_supplies [join [dict get $k supplies] ,] \
        setup_period_ns [expr {[dict get $k period] * 1e9}] setup_edge_ps [expr {[dict get $k edge] * 1e12}]]
    foreach p {outp outn} { lappend s setup_rload_$p [dict get $k rload] setup_cload_$p [dict get $k cload] setup_other_$p none }
    if {[dict exists $k clk_period]} {
        lappend s setup_clk_period_ns [expr {[dict get $k clk_period] * 1e9}] setup_clk_edge_ps [expr {[dict get $k clk_edge] * 1e12}]
    }
    return $s
}
proc write_results {path {drop {}} {override {}} {runfail {}}} {
    set lines {}
    foreach ct $ix::corners_short {
        lassign $ct c t
        lappend lines [join [list sch $c $t run_ok [expr {"$c $t" eq $runfail ? 0 : 1}]] \t]
        foreach {m v} [good_setup $c $t] {
            if {[dict exists $override "$m $c $t"]} { set v [dict get $override "$m $c $t"] }
            lappend lines [join [list sch $c $t $m $v] \t]
        }
        foreach row $spec::rows {
            if {[dict get $row where] ni {all typ}} continue
            set m [dict get $row metric]
            if {"$m $c $t" eq $drop} continue
            set v [good $row]
            if {[dict exists $override "$m $c $t"]} { set v [dict get $override "$m $c $t"] }
            lappend lines [join [list sch $c $t $m $v] \t]
        }
    }
    ix::spit $path "[join $lines \n]\n"
}
proc check {path} {
    set rc [catch {exec tclsh [ix::tool check.tcl] -results $path -views sch -set short 2>@1} out]
    return [list $rc $out]
}
set d [file join $root build test]; file mkdir $d
set bad 0
write_results $d/good.tsv
lassign [check $d/good.tsv] rc out
if {$rc} { puts "FAIL checker fails a complete in-limit set:\n$out"; set bad 1 }
write_results $d/missing.tsv {sndr_db ss 125}
lassign [check $d/missing.tsv] rc out
if {!$rc || ![regexp {sndr_db\s+sch.*FAIL \(missing at ss 125} $out]} { puts "FAIL missing metric not caught:\n$out"; set bad 1 }
write_results $d/over.tsv {} {{dnl_lsb ff -40} 0.31}
lassign [check $d/over.tsv] rc out
if {!$rc || ![regexp {dnl_lsb\s+sch.*0\.31\s+ff -40.*FAIL} $out]} { puts "FAIL out-of-limit DNL not caught:\n$out"; set bad 1 }
write_results $d/runfail.tsv {} {} {tt 27}
lassign [check $d/runfail.tsv] rc out
if {!$rc || ![regexp {run failed at tt 27} $out]} { puts "FAIL failed run not caught:\n$out"; set bad 1 }
write_results $d/setup.tsv {} {{setup_lib ss 125} tt}
lassign [check $d/setup.tsv] rc out
if {!$rc || ![regexp {setup sch\s+ss 125\s+FAIL \(deck loaded model section 'tt', not 'ss'} $out]} { puts "FAIL a run with another corner's models not caught:\n$out"; set bad 1 }
if {$bad} { exit 1 }
puts "PASS checker: passes a good set, fails missing metric, out-of-limit value, failed run, a run set up for another corner"
