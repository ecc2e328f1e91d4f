# tests/test_check.tcl -- the checker must pass a complete in-limit result
# set, and fail (a) a missing metric, (b) an out-of-limit value, (c) a
# failed run, naming the row, (d) a run whose recorded set-up is not
# its corner's (flow/char/audit.tcl), and (e) a figure written as nan, inf
# or -inf (unparsable, naming the corner), or a set-up value so written
# (the run's set-up fails, naming it). Then every limit of every row
# of the block's table (one-sided minimum, one-sided maximum, both sides of
# a two-sided row, both signs of an |x| row): a value 0.1 % just past it at
# one corner, the other corners in limit, must fail that row naming the
# value and the corner; 0.1 % inside must pass. And the worst corner: two
# corners at unequal values, in both orders, must name the one nearer to
# (or farther past) the limit. Results are synthesised in build/test/; a
# good run's set-up is the corner's own (its witness currents from
# audit::reference) and the table's spec::conditions.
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
# (the sign-off record: none, unless a case gives one)
proc check {path {recorded {}}} {
    if {$recorded eq ""} { set recorded [file join $::d no_record.tsv] }
    set rc [catch {exec tclsh [ix::tool check.tcl] -results $path -views sch -set short -recorded $recorded 2>@1} out]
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
foreach nv {nan inf -inf} {
    write_results $d/nan.tsv {} [list {settle_ns ss 125} $nv]
    lassign [check $d/nan.tsv] rc out
    if {!$rc || ![regexp "settle_ns\\s+sch.*FAIL \\(unparsable '$nv' at ss 125\\)" $out]} { puts "FAIL a figure '$nv' not failed as unparsable:\n$out"; set bad 1 }
    # and in a run's recorded set-up (flow/char/audit.tcl)
    write_results $d/nan.tsv {} [list {setup_temp ss 125} $nv {setup_wit_n ff -40} $nv {setup_rload_outp tt 27} $nv]
    lassign [check $d/nan.tsv] rc out
    foreach {ct re} [list {ss 125} "deck ran at .temp '$nv'" {ff -40} "no n witness current in the log \\('$nv'\\)" {tt 27} "OUTP load resistance '$nv'"] {
        if {!$rc || ![regexp "setup sch\\s+$ct\\s+FAIL \\(.*$re" $out]} { puts "FAIL a set-up value '$nv' at $ct not failed:\n$out"; set bad 1 }
    }
}

# ---- every limit of every row, just past and just inside ------------------
# the rows the short set holds at every corner (the block's short corners)
set lrows [lmap r $spec::rows {expr {[dict get $r where] eq "all" && "short" in [dict get $r forms] ? $r : [continue]}}]
set byname [dict create]; foreach r $lrows { dict set byname [dict get $r metric] $r }
# a value 0.1 % of the limit (1e-3 at a zero limit) past (dir 1) or inside
# (dir -1) a limit; sign -1: the negative side of an |x| row
proc near {lim side dir {sign 1}} {
    set e [expr {$lim == 0 ? 1e-3 : 1e-3 * abs($lim)}]
    set v [expr {$side eq "max" ? $lim + $dir * $e : $lim - $dir * $e}]
    return [expr {$sign * $v}]
}
# cases of a row: {value expected} -- FAIL just past each limit, pass just
# inside; an |x| row on both signs
proc cases {row} {
    set out {}
    foreach side {min max} {
        set lim [dict get $row $side]
        if {$lim eq {}} continue
        foreach sign [expr {[dict get $row abs] ? {1 -1} : {1}}] {
            lappend out [list [near $lim $side 1 $sign] FAIL] [list [near $lim $side -1 $sign] pass]
        }
    }
    return $out
}
# the checker's line of a row: {worst at verdict}
proc rowline {out metric} {
    foreach l [split $out \n] {
        if {[regexp "^$metric\\s+sch\\s.*\\s(\\S+)\\s+(\\S+ -?\\d+)\\s+\\S+\\s+(pass|FAIL)\$" $l -> w at v]} { return [list $w $at $v] }
    }
    return {}
}
# case file k: each row's k-th case at one corner (a different corner for
# each row and file), the other corners good
set ncases [tcl::mathfunc::max {*}[lmap r $lrows {llength [cases $r]}]]
set nlim 0
for {set k 0} {$k < $ncases} {incr k} {
    set ov {}; set want {}; set i 0
    foreach r $lrows {
        set c [lindex [cases $r] $k]
        if {$c ne {}} {
            set ct [join [lindex $ix::corners_short [expr {($i + $k) % [llength $ix::corners_short]}]] " "]
            dict set ov "[dict get $r metric] $ct" [lindex $c 0]
            lappend want [dict get $r metric] [list [spec::fmt [lindex $c 0]] $ct [lindex $c 1]]
        }
        incr i
    }
    write_results $d/limits_$k.tsv {} $ov
    lassign [check $d/limits_$k.tsv] rc out
    set anyfail 0
    foreach {m w} $want {
        lassign $w v ct verdict
        incr nlim
        if {$verdict eq "FAIL"} { set anyfail 1 }
        set got [rowline $out $m]
        # a pass names the corner nearest the limit; a fail the corner past it
        if {$got ne [list $v $ct $verdict]} {
            puts "FAIL $m at $v ([spec::limit_text [dict get $byname $m]]) at $ct: want $verdict there, the checker says '$got'"
            set bad 1
        }
    }
    if {$rc != $anyfail} { puts "FAIL limits_$k: checker exit $rc, want $anyfail"; set bad 1 }
}
# ---- the worst corner: unequal values at two corners, both orders ---------
# (a) both inside: the one nearer the limit; (b) both past: the farther
set nord 0
foreach {kind near far} {inside -1 {} past 1 3} {
    foreach order {0 1} {
        set ov {}; set want {}
        foreach r $lrows {
            set side [expr {[dict get $r max] ne {} ? "max" : "min"}]
            set lim [dict get $r $side]
            set a [near $lim $side $near]
            set b [expr {$far eq {} ? [good $r] : $lim + $far * ($a - $lim)}]
            # worst: a when inside (nearer the limit), b when past (farther)
            set w [expr {$kind eq "inside" ? $a : $b}]
            lassign [lrange $ix::corners_short 0 1] c1 c2
            if {$order} { lassign [list $c1 $c2] c2 c1 }
            set m [dict get $r metric]
            dict set ov "$m [join $c1 { }]" $a
            dict set ov "$m [join $c2 { }]" $b
            lappend want $m [list [spec::fmt $w] [join [expr {$w == $a ? $c1 : $c2}] " "] [expr {$kind eq "inside" ? "pass" : "FAIL"}]]
        }
        write_results $d/order.tsv {} $ov
        lassign [check $d/order.tsv] rc out
        foreach {m w} $want {
            incr nord
            set got [rowline $out $m]
            if {$got ne $w} { puts "FAIL worst corner of $m ($kind, order $order): want '$w', the checker says '$got'"; set bad 1 }
        }
    }
}
# ---- a miss the sign-off record lists (CI form: not to get worse) ----------
# a record of this design and flow listing one row's miss at one corner
# (flow/record.tcl); the figure at the recorded value passes as "unmet as
# recorded", a figure worse by more than record::tol fails, and so do the
# same miss at a corner the record does not list and a record of another
# design
source [ix::tool record.tcl]
set r [lindex $lrows [lsearch -exact [lmap x $lrows {expr {[dict get $x max] ne {} && [dict get $x min] eq {} && ![dict get $x abs] && [dict get $x vdd] eq {}}}] 1]]
set m [dict get $r metric]; set mx [dict get $r max]
set rv [expr {$mx * 1.02}]
lassign [lrange $ix::corners_short 0 1] c1 c2
proc record_file {path fpsch} {
    global m rv c1 mx r
    set fp [ix::fingerprints]
    set h [list #signoff $ix::block "date -" "commit -" "sch $fpsch" "gds [dict get $fp gds]" "flow [dict get $fp flow]" "check [dict get $fp check]" "form full" "listed 1"]
    ix::spit $path "[join $h \t]\n[join [list $ix::block $m sch [join $c1 { }] 1.8 $rv [spec::limit_text $r] [spec::fmt [expr {$mx - $rv}]] $rv unmet] \t]\n"
}
record_file $d/record.tsv [dict get [ix::fingerprints] sch]
record_file $d/record_other.tsv 0123456789abcdef0123456789abcdef
set worse [expr {$rv + 2 * [record::tol $r $rv] + 1e-3 * $mx}]
foreach {name ov rec want re} [list \
    as_recorded [list "$m [join $c1 { }]" $rv] $d/record.tsv 0 "unmet as recorded, no worse" \
    better      [list "$m [join $c1 { }]" [expr {$mx * 1.01}]] $d/record.tsv 0 "unmet as recorded, no worse" \
    worse       [list "$m [join $c1 { }]" $worse] $d/record.tsv 1 "FAIL \\(worse than recorded at [join $c1 { }]" \
    other_corner [list "$m [join $c2 { }]" $rv] $d/record.tsv 1 "FAIL$" \
    other_design [list "$m [join $c1 { }]" $rv] $d/record_other.tsv 1 "FAIL$" \
] {
    write_results $d/rec.tsv {} $ov
    lassign [check $d/rec.tsv $rec] rc out
    set l [lsearch -inline -regexp [split $out \n] "^$m\\s+sch"]
    if {$rc != $want || ![regexp -- $re $l]} { puts "FAIL recorded miss, $name: want exit $want and '$re', got $rc: $l"; set bad 1 }
}
if {$bad} { exit 1 }
puts "PASS checker: passes a good set, fails missing metric, out-of-limit value, failed run, a run set up for another corner, nan/inf figures; $nlim limit cases of [llength $lrows] rows (0.1 % past fails at its corner, 0.1 % inside passes); worst corner named right in $nord cases (both orders); a recorded miss held not to get worse (5 cases)"
