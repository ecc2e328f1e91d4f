# tests/test_check.tcl -- the checker must pass a complete in-limit result
# set, and fail (a) a missing metric, (b) an out-of-limit value, (c) a
# failed run, naming the row.  Results are synthesised in build/test/.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
source [ix::tool spec.tcl]

# an in-limit value for a row: midpoint, or half the max, or min + 1
proc good {row} {
    set mn [dict get $row min]; set mx [dict get $row max]
    if {$mn ne {} && $mx ne {}} { return [expr {($mn + $mx) / 2.0}] }
    if {$mx ne {}} { return [expr {$mx / 2.0}] }
    return [expr {$mn + 1.0}]
}
proc write_results {path {drop {}} {override {}} {runfail {}}} {
    set lines {}
    foreach ct $ix::corners_short {
        lassign $ct c t
        lappend lines [join [list sch $c $t run_ok [expr {"$c $t" eq $runfail ? 0 : 1}]] \t]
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
if {$bad} { exit 1 }
puts "PASS checker: passes a good set, fails missing metric, out-of-limit value, failed run"
