#!/usr/bin/env tclsh
# tests/test_signoff.tcl -- the sign-off record's own gate (flow/signoff.tcl):
#   better   "best reached" (spec::better) on unequal values in both orders,
#            for a minimum, a maximum, a two-sided and an |x| row, and
#            through -record: an earlier best kept against a worse value,
#            replaced by a better one;
#   refuse   -record takes only the list of a full sign-off of this design
#            and flow: an empty file, a short form's list, a list with
#            rows left out of its form, of given corners, of results made
#            by another flow, judged under another fingerprint, or with a
#            row removed, each fails and writes nothing;
#   docs     -check fails when the datasheet and the record disagree: a
#            row the record lists that the datasheet passes, a FAIL the
#            record does not list, "Not signed off" against an empty
#            record, a datasheet beside a record of no sign-off.
# Works on copies (-list, -readme, -datasheet in build/<block>/test_signoff);
# the #check lines are written here with this checkout's fingerprints (the
# gate's logic is under test, not a sign-off). Needs the block's GDS.
#   tclsh tests/test_signoff.tcl ?-block NAME?
set check_prefix signoff
source [file join [file dirname [info script]] check_lib.tcl]
set b $ix::block
proc row_of {m} { foreach r $spec::rows { if {[dict get $r metric] eq $m} { return $r } }; error "no row $m" }
# a row of each kind: from the block's table where it has one, else made here
proc kind_row {kind} {
    foreach r $spec::rows {
        set mn [dict get $r min]; set mx [dict get $r max]; set a [dict get $r abs]
        switch $kind {
            min { if {$mn ne {} && $mx eq {} && !$a} { return $r } }
            max { if {$mx ne {} && $mn eq {} && !$a} { return $r } }
            two { if {$mn ne {} && $mx ne {} && !$a} { return $r } }
            abs { if {$a} { return $r } }
        }
    }
    error "no $kind row in blocks/$::b/spec.tcl"
}

# ---- better: both orders, every kind of row ----------------------------------------------
# {kind a b better}: a and b on either side of the limit, or both outside
foreach {kind cases} {
    min {{3.102 2.0 3.102} {3.102 5.0 5.0}}
    max {{}}
    two {{}}
    abs {{}}
} {
    set r [kind_row $kind]
    set mn [dict get $r min]; set mx [dict get $r max]
    # values just inside and just outside each limit (1 % of the limit)
    switch $kind {
        min { set cases [list [list [expr {$mn * 0.99}] [expr {$mn * 1.01}] [expr {$mn * 1.01}]] \
                             [list [expr {$mn * 0.5}] [expr {$mn * 0.9}] [expr {$mn * 0.9}]] {*}$cases] }
        max { set cases [list [list [expr {$mx * 1.01}] [expr {$mx * 0.99}] [expr {$mx * 0.99}]] \
                             [list [expr {$mx * 2.0}] [expr {$mx * 1.5}] [expr {$mx * 1.5}]]] }
        two { set cases [list [list [expr {$mn - 0.5}] [expr {$mx + 0.3}] [expr {$mx + 0.3}]] \
                             [list [expr {$mn - 0.2}] [expr {$mx + 0.3}] [expr {$mn - 0.2}]] \
                             [list [expr {($mn + $mx) / 2.0}] [expr {$mx + 0.01}] [expr {($mn + $mx) / 2.0}]]] }
        abs { set cases [list [list [expr {-1.2 * $mx}] [expr {1.1 * $mx}] [expr {1.1 * $mx}]] \
                             [list [expr {-0.5 * $mx}] [expr {0.9 * $mx}] [expr {-0.5 * $mx}]]] }
    }
    foreach c $cases {
        if {$c eq {}} continue
        lassign $c x y want
        set g1 [spec::better $r $x $y]; set g2 [spec::better $r $y $x]
        check better.$kind.[dict get $r metric] [expr {$g1 == $want && $g2 == $want}] \
            "[dict get $r metric] ([spec::limit_text $r]): better of $x and $y is $g1, of $y and $x is $g2; want $want"
    }
}
set r [kind_row max]
foreach {name bad} {nan nan NaN NaN inf inf dash - empty {} garbled 8.6x} {
    check better.unreadable.$name [expr {[spec::better $r $bad 1.0] eq "1.0" && [spec::better $r 1.0 $bad] eq "1.0"}] \
        "an unreadable value ('$bad') never wins over 1.0"
}

# ---- copies and a #check line of this checkout ---------------------------------------------------
set dir [ix::bld test_signoff]
file delete -force $dir; file mkdir $dir
set fp [ix::fingerprints]
if {[dict get $fp gds] eq "none"} { puts "FAIL signoff: no layout of $b (make layout first)"; exit 1 }
proc head {args} {
    global fp b
    set h [dict create block $b set full views sch,ext require mc,layout mcviews mc,mc_ext corners set rows all left 0 \
        results default made_flow [dict get $fp flow] sch [dict get $fp sch] gds [dict get $fp gds] \
        flow [dict get $fp flow] check [dict get $fp check] listed 0]
    foreach {k v} $args { dict set h $k $v }
    return "#check\t[join [lmap {k v} $h {list $k $v}] \t]"
}
# a check's list: head fields, then rows (metric view corner supply value)
proc list_file {name hargs rows} {
    global dir
    set lines {}
    foreach r $rows {
        lassign $r m v c s x
        set row [row_of $m]
        lappend lines [join [list $m $v $c $s $x [spec::limit_text $row] [spec::fmt [spec::margin $row $x]] unmet] \t]
    }
    if {![dict exists $hargs listed]} { dict set hargs listed [llength $lines] }
    set p [file join $dir $name.tsv]
    ix::spit $p "[head {*}$hargs]\n[join $lines \n][expr {[llength $lines] ? "\n" : ""}]"
    return $p
}
proc fresh {} {
    global dir root
    file copy -force [file join $root docs unmet.tsv] [file join $dir unmet.tsv]
    file copy -force [file join $root README.md] [file join $dir README.md]
}
proc signoff {args} {
    global dir
    set rc [catch {exec tclsh [ix::tool signoff.tcl] -block $::b -list [file join $dir unmet.tsv] \
        -readme [file join $dir README.md] {*}$args 2>@1} out]
    return [list $rc $out]
}
proc record_best {metric view corner supply} {
    global dir
    foreach l [split [ix::slurp [file join $dir unmet.tsv]] \n] {
        set f [split $l \t]
        if {[lrange $f 0 4] eq [list $::b $metric $view $corner $supply]} { return [lindex $f 8] }
    }
    return ""
}

# ---- better through -record -----------------------------------------------------------------------
set r [kind_row min]; set m [dict get $r metric]; set mn [dict get $r min]
set v0 [expr {$mn * 0.6}]; set vworse [expr {$mn * 0.4}]; set vbetter [expr {$mn * 0.8}]
fresh
lassign [signoff -record [list_file first {} [list [list $m ext {fs 125} 1.62 $v0]]]] rc out
check record.first [expr {$rc && [record_best $m ext {fs 125} 1.62] == $v0}] "a first list records $m $v0 (best [record_best $m ext {fs 125} 1.62])"
lassign [signoff -record [list_file worse {} [list [list $m ext {fs 125} 1.62 $vworse]]]] rc out
check record.best_kept [expr {[record_best $m ext {fs 125} 1.62] == $v0}] \
    "a later $vworse (worse, limit [spec::limit_text $r]) keeps best $v0: got [record_best $m ext {fs 125} 1.62]"
lassign [signoff -record [list_file better {} [list [list $m ext {fs 125} 1.62 $vbetter]]]] rc out
check record.best_new [expr {[record_best $m ext {fs 125} 1.62] == $vbetter}] \
    "a later $vbetter (better) becomes best: got [record_best $m ext {fs 125} 1.62]"
set r [kind_row max]; set m [dict get $r metric]; set mx [dict get $r max]
lassign [signoff -record [list_file maxa {} [list [list $m sch {ss 125} 1.8 [expr {$mx * 1.1}]]]]] rc out
lassign [signoff -record [list_file maxb {} [list [list $m sch {ss 125} 1.8 [expr {$mx * 1.3}]]]]] rc out
check record.best_max [expr {[record_best $m sch {ss 125} 1.8] == $mx * 1.1}] \
    "$m ([spec::limit_text $r]): [expr {$mx * 1.1}] then [expr {$mx * 1.3}] keeps best [expr {$mx * 1.1}]: got [record_best $m sch {ss 125} 1.8]"

# ---- refusals --------------------------------------------------------------------------------------
set one [list [list [dict get [kind_row min] metric] ext {fs 125} 1.62 1.0]]
foreach {name make} [list \
    empty       {ix::spit [file join $dir empty.tsv] ""; file join $dir empty.tsv} \
    no_head     {set p [list_file nohead {} {}]; ix::spit $p ""; set p} \
    short_form  {list_file short {set short corners set} {}} \
    left_out    {list_file left {left 2} {}} \
    corners     {list_file corners {corners given} {}} \
    metrics     {list_file metrics {rows given} {}} \
    one_view    {list_file oneview {views sch} {}} \
    no_mc_ext   {list_file nomcext {mcviews mc} {}} \
    results     {list_file results {results given} {}} \
    other_flow  {list_file otherflow {made_flow 0123456789abcdef0123456789abcdef} {}} \
    mixed_flow  {list_file mixedflow [list made_flow "[dict get $fp flow],0123456789abcdef0123456789abcdef"] {}} \
    other_sch   {list_file othersch {sch 0123456789abcdef0123456789abcdef} {}} \
    other_check {list_file othercheck {check 0123456789abcdef0123456789abcdef} {}} \
    other_block {list_file otherblock {block nosuchblock} {}} \
    row_removed {list_file removed {listed 2} $one} \
] {
    fresh
    set before [ix::slurp [file join $dir unmet.tsv]]
    set p [eval $make]
    lassign [signoff -record $p] rc out
    set same [expr {[ix::slurp [file join $dir unmet.tsv]] eq $before}]
    check refuse.$name [expr {$rc && $same && [string match "*not a full sign-off's list*" $out]}] \
        "[expr {$rc ? "refused" : "ACCEPTED"}][expr {$same ? ", nothing written" : ", the list was rewritten"}]: [lindex [split [string trim $out] \n] 0]"
}
fresh
lassign [signoff -record [list_file good {} {}]] rc out
check accept.complete [expr {!$rc && [string match "*PASS signoff $b complete*" $out]}] "a full list of this design with no row: [lindex [split [string trim $out] \n] end]"

# ---- a block without a full sign-off: the misses of full-form runs at some corners -------------------
# (-record none -misses): a list of given corners and views is taken, its
# unmet rows listed; one of another flow is refused
set rmax [kind_row max]; set mm [dict get $rmax metric]
set partial {corners given at {ff 125} views ext results given require {} mcviews {}}
set miss [list [list $mm ext {ff 125} 1.8 [expr {[dict get $rmax max] * 1.01}]]]
fresh
set p [list_file partial $partial $miss]
lassign [signoff -record none -why "test" -misses $p] rc out
check misses.taken [expr {$rc && [string match "*measured misses*" $out] && [record_best $mm ext {ff 125} 1.8] ne ""}] \
    "-record none -misses records the measured miss of $mm at ext ff 125: [lindex [split [string trim $out] \n] 1]"
fresh
set p [list_file partial_other [concat $partial {made_flow 0123456789abcdef0123456789abcdef}] $miss]
set before [ix::slurp [file join $dir unmet.tsv]]
lassign [signoff -record none -why "test" -misses $p] rc out
check misses.other_flow [expr {$rc && [ix::slurp [file join $dir unmet.tsv]] eq $before}] "a list of another flow given to -misses: [lindex [split [string trim $out] \n] 0]"

# ---- documents against the record ----------------------------------------------------------------------
# a datasheet table line: metric, 10 figure cells, MC cell, verdict
proc ds_line {m verdict} { return "| $m | - | - | - | - | - | - | - | - | - | - | - | $verdict |" }
proc datasheet {name notsigned lines} {
    global dir
    set t "# datasheet (test)\n\n[expr {$notsigned ? "**Not signed off**: a block is signed off only when ...\n" : ""}]\n"
    append t "| metric | brief | our limit | unit | sch min | sch typ | sch max | ext min | ext typ | ext max | MC / layout | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    append t [join $lines \n] \n
    set p [file join $dir $name.md]; ix::spit $p $t; return $p
}
set rmin [dict get [kind_row min] metric]; set rmax [dict get [kind_row max] metric]
# the record: rmin unmet on ext at one corner
fresh
signoff -record [list_file docs {} [list [list $rmin ext {fs 125} 1.62 [expr {[dict get [kind_row min] min] * 0.5}]]]]
foreach {name notsigned lines want} [list \
    agree      1 [list [ds_line $rmin "sch pass; ext FAIL"] [ds_line $rmax "sch pass; ext pass"]] 0 \
    missed     1 [list [ds_line $rmin "sch pass; ext pass"] [ds_line $rmax "sch pass; ext pass"]] 1 \
    extra      1 [list [ds_line $rmin "sch pass; ext FAIL"] [ds_line $rmax "sch FAIL; ext pass"]] 1 \
    other_view 1 [list [ds_line $rmin "sch FAIL; ext pass"] [ds_line $rmax "sch pass; ext pass"]] 1 \
    missing    1 [list [ds_line $rmin "sch pass; ext FAIL"] [ds_line $rmax "sch pass; ext missing"]] 1 \
    signed     0 [list [ds_line $rmin "sch pass; ext FAIL"] [ds_line $rmax "sch pass; ext pass"]] 1 \
    no_table   1 {} 1 \
] {
    lassign [signoff -check 1 -datasheet [datasheet $name $notsigned $lines]] rc out
    set dis [string match "*documents of the sign-off disagree*" $out]
    check docs.$name [expr {$want ? ($rc && $dis) : (!$rc && !$dis)}] \
        "[expr {$want ? "must fail" : "must pass"}]: [expr {$rc ? "failed" : "passed"}][expr {$dis ? " ([lindex [regexp -inline {disagree with its record: [^\n]*} $out] 0])" : ""}]"
}
# an empty record against a datasheet that says "Not signed off"
fresh
signoff -record [list_file docs_empty {} {}]
lassign [signoff -check 1 -datasheet [datasheet nsempty 1 [list [ds_line $rmin "sch pass; ext pass"]]]] rc out
check docs.not_signed_empty [expr {$rc && [string match "*disagree*" $out]}] "'Not signed off' against a record with no row: [expr {$rc ? "failed" : "passed"}]"
# a record of no sign-off beside a datasheet
fresh
signoff -record none -why "test"
lassign [signoff -check 1 -datasheet [datasheet none 1 [list [ds_line $rmin "sch pass; ext pass"]]]] rc out
check docs.none_record [expr {$rc && [string match "*disagree*" $out]}] "a datasheet beside a record of no sign-off: [expr {$rc ? "failed" : "passed"}]"

file delete -force $dir
puts "[expr {$nfail ? "FAIL" : "PASS"}] test_signoff $b: $nfail failure(s)"
exit [expr {$nfail ? 1 : 0}]
