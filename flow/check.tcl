#!/usr/bin/env tclsh
# flow/check.tcl -- hold measured figures against blocks/<block>/spec.tcl.
#   tclsh flow/check.tcl -results build/char/results.tsv -views {sch ext} \
#         -set full|short [-require {mc layout}] [-report FILE]
#         [-metrics {dnl_lsb ...}]   (only these rows)
#         [-corners {{tt 27} ...}]  (instead of the set's corners)
#         [-mcviews {mc mc_ext}]    (the Monte-Carlo views that must hold the
#                                    "mc" rows: mc = schematic, mc_ext =
#                                    extracted; each one missing is a FAIL)
#         [-dut {sch NET ext NET}]  (the netlist each view must have run on;
#                                    default: the block's schematic and its
#                                    Magic RC extraction)
#         [-brief FILE]             (the brief's rows, default flow/brief_rows.tsv;
#                                    its conditions: brief_conditions.tsv, and
#                                    where each row is held: brief_scope.tsv,
#                                    beside it)
#         [-recorded FILE]          (the sign-off record, default
#                                    docs/unmet.tsv: in the short form a
#                                    miss it lists is held not to get worse)
#         [-unmet FILE]             (writes every row, view and corner that
#                                    failed or was not measured, one per
#                                    line: metric view corner supply value
#                                    limit margin status; the sign-off's list,
#                                    flow/signoff.tcl). Its first line,
#                                    "#check", says what the check held:
#                                    block, set, views, corners, rows, the
#                                    results' flows (made_flow) and the
#                                    fingerprints it was judged under; a
#                                    row left out of the form is listed
#                                    "not measured". flow/signoff.tcl
#                                    -record takes only a full check's list.
# Without -metrics it also holds the table itself against the brief's rows
# (spec::against_brief: no brief row dropped, no limit looser than the
# brief's), then the set-up of every run it holds: the models and
# temperature the deck really simulated, the view's netlist and the bench
# conditions against the table's spec::conditions (flow/char/audit.tcl).
# A run whose set-up is not the one its name says fails, whatever its
# figures.
# Prints one line per spec row and view: brief figure, our limit, worst value
# over the corners, where it occurs and the margin. Exit 1 on any violation,
# on any missing metric (a corner that did not report it), and on any run
# that failed (run_ok 0). Nothing missing is ever counted as a pass.
source [file join [file dirname [info script]] common.tcl]
source [ix::tool spec.tcl]
source [ix::tool audit.tcl]
source [ix::tool stimulus.tcl]
source [ix::tool record.tcl]

set default_results [list [ix::bld char results.tsv] [ix::bld mc results.tsv] [ix::bld mc_ext results.tsv] [ix::bld layout results.tsv]]
array set opt [ix::opts [list -results $default_results -views {sch} -set full -require {} -report {} -metrics {} -corners {} -mcviews {mc} \
    -dut [list sch [ix::bnet] ext [ix::bld layout rc [ix::b subckt]_rc.spice]] \
    -brief [file join $ix::root flow brief_rows.tsv] -unmet {} -recorded [file join $ix::root docs unmet.tsv]] \
    "tclsh flow/check.tcl ?-results FILES? ?-views {sch ext}? ?-set full|short? ?-require {mc layout}? ?-report FILE? ?-metrics LIST? ?-corners LIST? ?-mcviews {mc mc_ext}? ?-dut {VIEW NET ..}? ?-brief FILE? ?-unmet FILE? ?-recorded FILE?"]
foreach f [list $opt(-brief) [file join [file dirname $opt(-brief)] brief_conditions.tsv] [file join [file dirname $opt(-brief)] brief_scope.tsv]] {
    if {![file exists $f]} { ix::die "no brief file $f" }
}
if {$opt(-set) ni {full short}} { ix::usage "tclsh flow/check.tcl ... -set full|short" "-set '$opt(-set)'" }

# results: dict view -> "corner temp" -> metric -> value
proc load_results {paths} {
    set r [dict create]
    foreach path $paths {
    if {![file exists $path]} continue
    foreach line [split [ix::slurp $path] \n] {
        set f [split $line \t]
        if {[llength $f] != 5} continue
        lassign $f view c t m v
        dict set r $view "$c $t" $m $v
    }
    }
    return $r
}

proc fmtv {v} { spec::fmt $v }
proc limit_text {row} { spec::limit_text $row }

# corners expected for a view/where combination
proc expected_corners {view where} {
    if {$where eq "typ"} { return {{tt 27}} }
    if {$where in {mc layout}} { return {} }
    if {$::opt(-corners) ne ""} { return $::opt(-corners) }
    return [ix::set_corners $::opt(-set) $view]
}

# the supply at which a row's value v was measured: the row's own, else
# the supply whose per-supply figure (<metric>_1v62, _1v8, _1v98) is v,
# else the nominal 1.8 V
proc supply_of {row cd v} {
    if {[dict get $row vdd] ne ""} { return [dict get $row vdd] }
    foreach {sfx sup} {_1v62 1.62 _1v8 1.8 _1v98 1.98} {
        set k [dict get $row metric]$sfx
        if {[dict exists $cd $k] && [string is double -strict [dict get $cd $k]] && [dict get $cd $k] == $v} { return $sup }
    }
    return 1.8
}
# every row, view and corner not met or not measured (-unmet)
set unmet {}
proc unmet {metric view ct supply value limit margin status} {
    lappend ::unmet [join [list $metric $view [expr {$ct eq "" ? "*" : $ct}] $supply $value $limit $margin $status] \t]
}

set res [load_results $opt(-results)]
set fails 0; set npass 0; set nform 0; set nrec 0; set lines {}
# the misses the block's record lists (docs/unmet.tsv, flow/signoff.tcl):
# the CI form holds each not to get worse than its recorded value (the
# record must be of this design and flow: flow/signoff.tcl -check). The
# full form holds every row to its limit.
set recorded [dict create]
if {$opt(-set) eq "short"} { set recorded [record::misses $ix::block $opt(-recorded)] }
set hdr [format "%-16s %-6s %-30s %-14s %-11s %-10s %-10s %s" metric view brief "our limit" worst "at" margin verdict]
lappend lines $hdr [string repeat - [string length $hdr]]

set views $opt(-views)
foreach row $spec::rows {
    set metric [dict get $row metric]; set where [dict get $row where]
    if {$opt(-metrics) ne "" && $metric ni $opt(-metrics)} continue
    set rviews [expr {$where eq "mc" ? $opt(-mcviews) : ($where eq "layout" ? {layout} : $views)}]
    if {$where in {mc layout} && $where ni $opt(-require)} continue
    if {$opt(-set) ni [dict get $row forms]} {
        unmet $metric [join $rviews ,] * - - [limit_text $row] - "not measured: not in the $opt(-set) form"
        lappend lines [format "%-16s %-6s %-30s %-14s %-11s %-10s %-10s %s" $metric [join $rviews ,] \
            [string range [dict get $row brief] 0 29] [limit_text $row] - - - "not in the $opt(-set) form (sign-off row)"]
        incr nform
        continue
    }
    foreach view $rviews {
        set worst {}; set at -; set why {}; set recd {}; set plain 0
        set vd [expr {[dict exists $res $view] ? [dict get $res $view] : {}}]
        set cl [expected_corners $view $where]
        # the short set: a supply-limit row at the block's supply corners
        # on its supply views; a row of a bench at the corners where the
        # view runs that bench (blocks/<block>/block.tcl, ci)
        # (spec::held_short)
        if {$opt(-set) eq "short" && $opt(-corners) eq "" && $where ni {mc layout}} {
            set n0 [llength $cl]
            set cl [spec::held_short $row $view]
            if {$n0 && ![llength $cl]} {
                unmet $metric $view * - - [limit_text $row] - "not measured: not on this view in the $opt(-set) form"
                lappend lines [format "%-16s %-6s %-30s %-14s %-11s %-10s %-10s %s" $metric $view \
                    [string range [dict get $row brief] 0 29] [limit_text $row] - - - "not on this view in the short form (block.tcl ci)"]
                incr nform
                continue
            }
        }
        if {$where in {mc layout}} { set cl [dict keys $vd] }
        if {![llength $cl]} { lappend why "no results for view '$view'"; unmet $metric $view * - - [limit_text $row] - "not measured: no results for view $view" }
        foreach ct $cl {
            set ct [join $ct " "]
            if {![dict exists $vd $ct]} { lappend why "no run at $ct"; unmet $metric $view $ct - - [limit_text $row] - "not measured: no run"; continue }
            set cd [dict get $vd $ct]
            set rerr {}
            if {[dict exists $cd run_ok] && ![dict get $cd run_ok]} {
                set rerr [expr {[dict exists $cd run_error] ? [dict get $cd run_error] : "?"}]
            }
            if {![dict exists $cd $metric]} {
                lappend why "missing at $ct[expr {$rerr ne {} ? " (run failed: $rerr)" : {}}]"
                unmet $metric $view $ct - - [limit_text $row] - "not measured: missing[expr {$rerr ne {} ? " (run failed: $rerr)" : {}}]"
                continue
            }
            if {$rerr ne {}} { lappend why "run failed at $ct: $rerr"; unmet $metric $view $ct - - [limit_text $row] - "not measured: run failed: $rerr"; continue }
            set v [dict get $cd $metric]
            if {![ix::finite $v]} { lappend why "unparsable '$v' at $ct"; unmet $metric $view $ct - $v [limit_text $row] - "not measured: unparsable"; continue }
            set m [spec::margin $row $v]
            if {$m < 0} {
                set sup [supply_of $row $cd $v]
                unmet $metric $view $ct $sup [fmtv $v] [limit_text $row] [fmtv $m] unmet
                # a miss the record lists (CI form): held not to get worse
                set key [list $metric $view $ct $sup]
                if {[dict exists $recorded $key]} {
                    set rv [dict get $recorded $key]
                    if {$m >= [spec::margin $row $rv] - [record::tol $row $rv]} {
                        lappend recd "$ct $sup V: [fmtv $v], recorded [fmtv $rv]"
                    } else {
                        lappend why "worse than recorded at $ct $sup V: [fmtv $v] against [fmtv $rv] (docs/unmet.tsv)"
                    }
                } else { set plain 1 }
            }
            if {$worst eq {} || $m < [lindex $worst 1]} { set worst [list $v $m]; set at $ct }
        }
        if {[llength $why]} {
            set verdict "FAIL ([join [lrange $why 0 2] {; }][expr {[llength $why] > 3 ? {; ...} : {}}])"
        } elseif {[lindex $worst 1] < 0 && $plain} {
            set verdict FAIL
        } elseif {[llength $recd]} {
            set verdict "unmet as recorded, no worse (docs/unmet.tsv: [join $recd {; }])"
            incr nrec
        } else { set verdict pass }
        if {$verdict eq "pass"} { incr npass } elseif {![llength $recd] || [llength $why] || $plain} { incr fails }
        set mtxt [expr {$worst eq {} ? "-" : [fmtv [lindex $worst 1]]}]
        lappend lines [format "%-16s %-6s %-30s %-14s %-11s %-10s %-10s %s" $metric $view \
            [string range [dict get $row brief] 0 29] [limit_text $row] \
            [fmtv [lindex $worst 0]] $at $mtxt $verdict]
    }
}
# the table against the brief's rows, then the set-up of every run held
# above (flow/char/audit.tcl)
set nsetup 0; set setupfail 0
if {$opt(-metrics) eq ""} {
    set bwhy [concat [spec::against_brief $opt(-brief)] \
        [spec::conditions_against_brief [file join [file dirname $opt(-brief)] brief_conditions.tsv]] \
        [spec::scope_against_brief [file join [file dirname $opt(-brief)] brief_scope.tsv]]]
    lappend lines "" "the table against the brief's rows ([file tail $opt(-brief)]): [expr {[llength $bwhy] ? "FAIL" : "pass"}]"
    foreach w $bwhy { lappend lines "brief  FAIL $w"; unmet (table) - * - - - - "looser than the brief: $w" }
    incr fails [llength $bwhy]
    lappend lines "" "bench set-up of each run (flow/char/audit.tcl: models, temperature, view's netlist, fixture against spec::conditions):"
    # the Monte Carlo's DC decks: model section, temperature, netlist and
    # DC fixture (no witness: their model file keeps only the DUT's bins)
    set held {}
    foreach view $views { foreach ct [expected_corners $view all] { lappend held $view $ct {} } }
    if {"mc" in $opt(-require)} {
        foreach view $opt(-mcviews) {
            set vd [expr {[dict exists $res $view] ? [dict get $res $view] : {}}]
            foreach ct [dict keys $vd] { lappend held $view $ct {witness cload period edge clk_period clk_edge supplies} }
        }
    }
    foreach {view ct skip} $held {
        set vd [expr {[dict exists $res $view] ? [dict get $res $view] : {}}]
        set dut [expr {[dict exists $opt(-dut) $view] ? [dict get $opt(-dut) $view] : ""}]
        lassign $ct c t
        set s [expr {[dict exists $vd "$c $t"] ? [dict get $vd "$c $t"] : {}}]
        set why [audit::hold $view $c $t $s $spec::conditions $dut $skip]
        incr nsetup
        if {[llength $why]} {
            incr setupfail
            unmet (set-up) $view "$c $t" - - - - "not measured: the run did not simulate its name: [join $why {; }]"
            lappend lines [format "setup %-6s %-12s FAIL (%s)" $view "$c $t" [join $why "; "]]
        } else {
            lappend lines [format "setup %-6s %-12s pass (%s, %s C, %s, %s)" $view "$c $t" \
                [dict get $s setup_lib] [dict get $s setup_temp] \
                [expr {"witness" in $skip ? "no witness (DC Monte Carlo)" : [format "witness n %.4g / p %.4g A" [dict get $s setup_wit_n] [dict get $s setup_wit_p]]}] \
                [expr {[audit::view_needs $view] ne "" ? "[dict get $s setup_dut_r] R / [dict get $s setup_dut_c] C" : [file tail [dict get $s setup_dut]]}]]
        }
    }
}
lappend lines "" "[expr {$fails || $setupfail ? {FAIL} : {PASS}}] spec check: $npass rows pass, $fails rows fail[expr {$nrec ? ", $nrec row(s) unmet as recorded in docs/unmet.tsv (no worse; not signed off)" : {}}][expr {$nform ? ", $nform row(s) or view(s) of a row left to the sign-off (not in the $opt(-set) form)" : {}}][expr {$nsetup ? "; set-up of $nsetup runs: [expr {$nsetup - $setupfail}] as named, $setupfail not" : {}}]"
set text [join $lines \n]
puts $text
if {$opt(-report) ne ""} { ix::spit $opt(-report) "$text\n" }
if {$opt(-unmet) ne ""} {
    # what this check held, for flow/signoff.tcl -record: the flows the
    # held runs were made by (made_flow of every char and MC corner held)
    set made {}
    foreach view [concat $views [expr {"mc" in $opt(-require) ? $opt(-mcviews) : {}}]] {
        set vd [expr {[dict exists $res $view] ? [dict get $res $view] : {}}]
        dict for {ct cd} $vd {
            set mf [expr {[dict exists $cd made_flow] ? [dict get $cd made_flow] : "unknown"}]
            if {$mf ni $made} { lappend made $mf }
        }
    }
    set fp [ix::fingerprints]
    set head [list #check "block $ix::block" "set $opt(-set)" "views [join $views ,]" "require [join $opt(-require) ,]" \
        "mcviews [join $opt(-mcviews) ,]" "corners [expr {$opt(-corners) eq "" ? "set" : "given"}]" "at [join [lmap c [expr {$opt(-corners) eq "" ? [ix::set_corners $opt(-set) sch] : $opt(-corners)}] {join $c " "}] ,]" \
        "rows [expr {$opt(-metrics) eq "" ? "all" : "given"}]" "left $nform" \
        "results [expr {[lsort $opt(-results)] eq [lsort $default_results] ? "default" : "given"}]" \
        "made_flow [expr {[llength $made] ? [join [lsort $made] ,] : "none"}]" \
        "sch [dict get $fp sch]" "gds [dict get $fp gds]" "flow [dict get $fp flow]" "check [dict get $fp check]" \
        "listed [llength $unmet]"]
    ix::spit $opt(-unmet) "[join $head \t]\n[expr {[llength $unmet] ? "[join $unmet \n]\n" : ""}]"
}
exit [expr {$fails || $setupfail ? 1 : 0}]
