#!/usr/bin/env tclsh
# tests/test_brief_rows.tcl -- the specification tables keep the brief's
# rows (case c-brief-rows). The brief's rows: the shared case's
# brief_rows.tsv when this checkout sits beside it
# (../shared/cases/c-brief-rows/), else the project's copy
# (flow/brief_rows.tsv).
#   1. every block's committed table passes flow/brief.tcl, and every block
#      the rows name exists;
#   2. for every brief row and every table row that holds it, a scratch copy
#      of the table with only that limit moved 1 % looser than the brief's
#      figure fails, naming the brief's row;
#   3. a copy in which that row no longer holds the brief's quantity
#      (its briefrow removed) fails, naming the brief's row;
#   4. a copy whose spec::conditions moves one of the brief's conditions
#      (flow/brief_conditions.tsv: load, supply, rate, reference) by 1 %
#      fails, naming the condition;
#   5. copies of the brief's rows emptied (only the header comments), cut
#      off mid-line, cut after a whole row (the rows after it lost), and
#      garbled (a limit written nan, a field dropped, a side that is not
#      min/max) fail flow/brief.tcl for every block they touch, naming
#      what could not be read; so do flow/check.tcl's comparison of the
#      table with such a copy, and with an emptied or garbled copy of the
#      brief's conditions. An emptied input is never a pass.
#   6. where the rows are held (case c-brief-scope: its brief_scope.tsv
#      beside the rows, else flow/brief_scope.tsv): the committed tables
#      pass (1. runs it), and for every scope row a copy in which only that
#      row's scope is narrowed fails, naming the brief's row: every row
#      holding it held at tt 27 only (where typ; for a row the full form
#      must hold at every corner), every row holding it left to the full
#      form (forms full; the CI form must hold it at typical and two
#      extreme corners).
# No simulation; seconds.
set check_prefix brief
source [file join [file dirname [info script]] check_lib.tcl]
# the shared cases: $IX_SHARED_CASES, else beside the checkout, else the
# workplace's folder
set rows [file join $root flow brief_rows.tsv]
foreach d [list [expr {[info exists ::env(IX_SHARED_CASES)] ? $::env(IX_SHARED_CASES) : ""}] \
               [file join $root .. shared cases] /work/shared/cases] {
    set f [file join $d c-brief-rows brief_rows.tsv]
    if {$d ne "" && [file exists $f]} { set rows [file normalize $f]; break }
}
set scope [file join $root flow brief_scope.tsv]
set f [file join [file dirname [file dirname $rows]] c-brief-scope brief_scope.tsv]
if {[file exists $f]} { set scope [file normalize $f] }
puts "brief rows: $rows\nbrief scope: $scope"
set work [file join $root build tests brief]
file delete -force $work; file mkdir $work
proc brief {block args} {
    set rc [catch {exec tclsh [ix::tool brief.tcl] -block $block -rows $::rows -scope $::scope {*}$args 2>@1} out]
    return [list $rc $out]
}
# the commands of a table file: {start end text} of each complete command
proc commands {text} {
    set out {}; set cur {}; set start 0; set pos 0
    foreach line [split $text \n] {
        if {$cur eq {}} { set start $pos }
        append cur $line \n
        incr pos [expr {[string length $line] + 1}]
        if {[info complete $cur]} { lappend out [list $start [expr {$pos - 1}] $cur]; set cur {} }
    }
    return $out
}
# the table rows (spec::row commands) of a file that hold quantity q:
# {start end text}
proc holders {text q} {
    set out {}
    foreach c [commands $text] {
        set cmd [string trim [regsub -all {\\\n\s*} [lindex $c 2] { }]]
        if {[catch {lrange $cmd 0 end} w] || [lindex $w 0] ne "spec::row"} continue
        set d [lrange $w 1 end]
        if {[llength $d] % 2 == 0 && [dict exists $d briefrow] && [dict get $d briefrow] eq $q} { lappend out $c }
    }
    return $out
}

if {[catch {spec::brief_rows $rows} brows]} { check read 0 "the brief's rows: $brows"; puts "test_brief_rows: FAIL (1)"; exit 1 }
# 1. the committed tables
foreach b [lsort -unique [lmap r $brows {lindex $r 0}]] {
    if {$b ni [ix::blocks]} { check table.$b 0 "the brief's rows name block '$b', which is not in blocks/"; continue }
    lassign [brief $b] rc out
    check table.$b [expr {$rc == 0}] [lindex [split $out \n] end]
}
# 2. and 3. planted copies
set n 0
foreach r $brows {
    lassign $r b q side babs lim unit
    if {$b ni [ix::blocks]} continue
    set table [file join $root blocks $b spec.tcl]
    set text [ix::slurp $table]
    set hs [holders $text $q]
    if {![llength $hs]} { check plant.$b.$n 0 "no spec::row of $table holds '$q' to plant in"; incr n; continue }
    set loose [expr {$side eq "max" ? $lim + 0.01 * abs($lim) : $lim - 0.01 * abs($lim)}]
    foreach h $hs {
        lassign $h s e cmd
        set m [lindex [regexp -inline {metric\s+(\S+)} $cmd] 1]
        # 2. only this limit moved 1 % looser than the brief's figure
        if {![regexp -indices "\\m$side\\s+(\[-+0-9.eE\]+)" $cmd -> vi]} {
            check plant.$b.$m.$side 0 "row $m of $table has no literal $side limit to move"; continue
        }
        set planted [string replace $cmd {*}$vi [format %.6g $loose]]
        set f [file join $work ${b}_${n}_${m}_$side.tcl]
        ix::spit $f [string replace $text $s $e $planted]
        lassign [brief $b -table $f] rc out
        check loose.$b.$m.$side [expr {$rc == 1 && [string first "brief row '$q'" $out] >= 0 && [string match "*looser*" $out]}] \
            "$m $side [format %.6g $loose] (brief $lim): [lindex [split $out \n] 0]"
        # 3. the row no longer holds the quantity
        set untagged [regsub "briefrow\\s+(\\{\[^\}\]*\\}|\\S+)\\s*" $cmd {}]
        set f [file join $work ${b}_${n}_${m}_untagged.tcl]
        ix::spit $f [string replace $text $s $e $untagged]
        lassign [brief $b -table $f] rc out
        # another row may still hold it (e.g. two supply-current rows): then
        # the copy must pass; else fail naming the brief's row
        set others [expr {[llength $hs] > 1}]
        set ok [expr {$others ? $rc == 0 : ($rc == 1 && [string first "brief row '$q'" $out] >= 0)}]
        check untagged.$b.$m.$side $ok "[expr {$others ? "still held by another row" : "dropped"}]: [lindex [split $out \n] 0]"
    }
    incr n
}
# 4. the brief's conditions
foreach b [ix::blocks] {
    set table [file join $root blocks $b spec.tcl]
    set text [ix::slurp $table]
    foreach line [split [ix::slurp [file join $root flow brief_conditions.tsv]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        lassign [split $line \t] k v
        if {![regexp -indices "spec::conditions\[^\n\]*(?:\\\\\n\[^\n\]*)*\\m$k\\s+(\\S+)" $text -> vi]} {
            check cond.$b.$k 0 "$table states no $k in spec::conditions"; continue
        }
        set f [file join $work ${b}_cond_$k.tcl]
        ix::spit $f [string replace $text {*}$vi [format %.6g [expr {[string range $text {*}$vi] * 1.01}]]]
        lassign [brief $b -table $f] rc out
        check cond.$b.$k [expr {$rc == 1 && [string match "*brief condition $k = *" $out]}] "$k 1 % off: [lindex [split $out \n] 0]"
    }
}

# 5. unreadable copies of the brief's files
set text [ix::slurp $rows]
set lines [split [string trimright $text \n] \n]
set hdr [join [lsearch -all -inline -glob $lines #*] \n]\n
set body [lsearch -all -inline -not -glob $lines #*]
# the first row of a block, and the first row of the last block (cut after
# the row before it: the rest of the file lost)
set first [lsearch -inline -glob $lines "[lindex $body 0 0]\t*"]
set lastb [lindex [split [lindex $body end] \t] 0]
set cutat [lsearch -exact $lines [lsearch -inline -glob $body "$lastb\t*"]]
set garble [list \
    emptied   $hdr                                                       {*} "no rows (only comments or blank lines)" \
    cut       [string range $text 0 [expr {[string first $first $text] + [string length $first] / 2}]] {*} "truncated (its last line has no newline)" \
    rowslost  "[join [lrange $lines 0 [expr {$cutat - 1}]] \n]\n"      $lastb "lists no row of block $lastb" \
    rowslost2 "$hdr$first\n"                                            [lindex $body 0 0] "which rows_rowslost2.tsv does not list" \
    nan       [regsub -line {^([^\t#]*\t[^\t]*\t[^\t]*\t[^\t]*\t)[^\t]*} $text {\1nan}] {*} "cannot read limit 'nan'" \
    field     [regsub -line {^([^\t#]*\t[^\t]*\t[^\t]*\t[^\t]*)\t[^\t]*} $text {\1}] {*} "6 tab-separated fields, not 7" \
    side      [regsub -line {^([^\t#]*\t[^\t]*\t)m(ax|in)} $text {\1s\2}] {*} "cannot read side"]
foreach {name copy blocks why} $garble {
    set f [file join $work rows_$name.tsv]
    ix::spit $f $copy
    foreach b [expr {$blocks eq "*" ? [ix::blocks] : $blocks}] {
        set rc [catch {exec tclsh [ix::tool brief.tcl] -block $b -rows $f 2>@1} out]
        check unreadable.$name.$b [expr {$rc == 1 && [string match "FAIL brief: *$why*" [lindex [split $out \n] 0]]}] [lindex [split $out \n] 0]
    }
}
# flow/check.tcl's comparison of the table with the brief (no results: its
# rows fail as missing; only its brief lines are read here)
foreach {name rcopy ccopy why} [list emptied $hdr [ix::slurp [file join $root flow brief_conditions.tsv]] "the brief's rows unreadable: *no rows" \
        cond_emptied $text "#key\tvalue\tbrief\n" "the brief's conditions unreadable: *no rows" \
        cond_nan $text [regsub -line {^([^\t#]*)\t[^\t]*} [ix::slurp [file join $root flow brief_conditions.tsv]] "\\1\tnan"] "cannot read the value 'nan'"] {
    set d [file join $work check_$name]; file mkdir $d
    ix::spit $d/brief_rows.tsv $rcopy; ix::spit $d/brief_conditions.tsv $ccopy
    file copy -force [file join $root flow brief_scope.tsv] $d/brief_scope.tsv
    set rc [catch {exec tclsh [ix::tool check.tcl] -results $d/none.tsv -brief $d/brief_rows.tsv -set short 2>@1} out]
    set l [lsearch -inline -glob [split $out \n] "brief  FAIL *"]
    check check.$name [expr {$rc == 1 && [string match "*$why*" $l] && [string match "*the table against the brief's rows (brief_rows.tsv): FAIL*" $out]}] $l
}

# 6. each scope row narrowed in a copy of its block's table
set nscope 0
if {[catch {spec::scope_rows $scope} srows]} { check scope.read 0 $srows; set srows {} }
foreach srow $srows {
    lassign $srow b q full ci
    if {$b ni [ix::blocks]} { check scope.$b 0 "the scope names block '$b', which is not in blocks/"; continue }
    incr nscope
    set table [file join $root blocks $b spec.tcl]
    set text [ix::slurp $table]
    set hs [holders $text $q]
    if {![llength $hs]} { check scope.$b.$nscope 0 "no spec::row of $table holds '$q'"; continue }
    set plants {}
    if {$full eq "all"} { lappend plants where typ }
    lappend plants forms full
    foreach {k v} $plants {
        # every holder of q gets "k v" (replacing its own k), from the last
        # so the earlier offsets hold
        set t $text
        foreach h [lreverse $hs] {
            lassign $h s e cmd
            if {[regexp "\\m$k\\s+(\\{\[^\}\]*\\}|\\S+)" $cmd]} {
                set cmd [regsub "\\m$k\\s+(\\{\[^\}\]*\\}|\\S+)" $cmd "$k [list $v]"]
            } else {
                set cmd [regsub {^(\s*spec::row)} $cmd "\\1 $k [list $v]"]
            }
            set t [string replace $t $s $e $cmd]
        }
        set f [file join $work ${b}_scope_${nscope}_$k.tcl]
        ix::spit $f $t
        lassign [brief $b -table $f] rc out
        check scope.$b.$nscope.$k [expr {$rc == 1 && [string first "brief row '$q'" $out] >= 0}] \
            "'$q' with $k $v in every row holding it: [lindex [split $out \n] 0]"
    }
}
if {!$nscope} { check scope.rows 0 "$scope holds no scope row: nothing was held" }
# an emptied or garbled scope fails, naming what it could not read
set stext [ix::slurp $scope]
foreach {name copy why} [list emptied [join [lsearch -all -inline -glob [split $stext \n] #*] \n]\n "no rows" \
        garbled [regsub -line {^([^\t#]*\t[^\t]*\t)(all|typ)\t} $stext "\\1every\t"] "cannot read full"] {
    set f [file join $work scope_$name.tsv]; ix::spit $f $copy
    foreach b [ix::blocks] {
        lassign [brief $b -scope $f] rc out
        check scope.unreadable.$name.$b [expr {$rc == 1 && [string match "*scope unreadable*$why*" $out]}] [lindex [split $out \n] 0]
    }
}

puts "test_brief_rows: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
