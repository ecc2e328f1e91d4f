#!/usr/bin/env tclsh
# tests/test_mc_repro.tcl -- the Monte Carlo reproduces bit for bit, whatever
# the split into processes: two runs of `flow/mc/mc.tcl -runs N -seed 1
# -short 1 -yield_min N` (CI: N = 10), the second with another chunk size
# (-chunk 4: runs fall into other ngspice processes than by default),
# must give identical per-run numbers (runs.tsv, lin.tsv), results.tsv and
# yield table (yield.tsv) at every MC corner; the second run must print the
# yield table; the runs must differ from each other (draws happen).
# This is the CI form of the acceptance `make mc RUNS=200 SEED=1` twice:
# the draws of run r depend on (seed, r) only (flow/mc/mc_deck.tcl).
#   tclsh tests/test_mc_repro.tcl [-ref DIR] [-runs N] [-view sch|ext]
# -ref DIR: an existing short MC made with the same -runs and -yield_min
# (e.g. build/mc from the CI's mc_short step) serves as the first run.
# Prints PASS/FAIL, exits 0/1.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $ix::root flow mc mc_block.tcl]
array set opt [ix::opts {-ref {} -runs 10 -view sch -block ixsteer} \
    "tclsh tests/test_mc_repro.tcl ?-ref DIR? ?-runs N? ?-view sch|ext? ?-block NAME?"]
ix::pdk
set B [block::get $opt(-block)]
set root $ix::root
set N $opt(-runs)
set base [ix::bld test_mc_repro]
set fails {}
set common [list -block $opt(-block) -view $opt(-view) -runs $N -seed 1 -short 1 -yield_min $N]
set tags {a b}
set ref $opt(-ref)
if {$ref ne "" && [file exists [file join $ref yield.tsv]]} {
    file delete -force [file join $base a]; file mkdir $base
    file copy [file normalize $ref] [file join $base a]
    set tags {b}
}
set split {a {-jobs 3} b {-jobs 3 -chunk 4}}
foreach tag $tags {
    set dir [file join $base $tag]
    if {[catch {exec tclsh [ix::tool mc.tcl] {*}$common {*}[dict get $split $tag] -out $dir 2>@1} log]} {
        lappend fails "mc.tcl run '$tag' failed"
    }
    puts $log
    if {$tag eq "b" && ![regexp -line {^yield at } $log]} { lappend fails "run b printed no yield table" }
}
set files {results.tsv yield.tsv}
foreach ct [dict get $B mc_corners] { lappend files [join $ct _]/runs.tsv [join $ct _]/lin.tsv }
foreach f $files {
    set pa [file join $base a $f]; set pb [file join $base b $f]
    if {![file exists $pa] || ![file exists $pb]} { lappend fails "$f missing"; continue }
    set ta [ix::slurp $pa]; set tb [ix::slurp $pb]
    if {[string match */runs.tsv $f]} {
        set n [llength [lsearch -all -regexp [split $ta \n] {^\d+\t}]]
        if {$n != $N} { lappend fails "$f holds $n runs, expected $N" }
    }
    if {$ta ne $tb} { lappend fails "$f differs between the two runs" }
}
# the runs must differ from each other inside one MC (draws happen)
set first [join [lindex [dict get $B mc_corners] 0] _]
set r [ix::slurp [file join $base a $first runs.tsv]]
set lsb [lsort -unique [lmap l [lsearch -all -inline -regexp [split $r \n] {^\d+\t}] {lindex [split $l \t] 1}]]
if {[llength $lsb] < 2} { lappend fails "all runs identical: no mismatch drawn" }
if {[llength $fails]} { puts "FAIL test_mc_repro: [join $fails {; }]"; exit 1 }
puts "PASS test_mc_repro: [llength [dict get $B mc_corners]] corners x $N runs and the yield table identical for seed 1 in chunks of 5 and of 4 runs"
exit 0
