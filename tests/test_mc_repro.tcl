#!/usr/bin/env tclsh
# tests/test_mc_repro.tcl -- the short Monte Carlo is reproducible: two runs
# of `flow/mc/mc.tcl -runs 10 -seed 1 -short 1` into separate directories must
# give bit-for-bit identical per-run numbers (runs.tsv, lin.tsv) and
# results.tsv for every MC corner. Prints PASS/FAIL, exits 0/1.
source [file join [file dirname [info script]] .. flow common.tcl]
ix::pdk
set root $ix::root
set base [ix::bld test_mc_repro]
set fails {}
# -ref DIR: an existing short MC (e.g. build/mc from the CI's mc_short step)
# serves as the first run, so CI pays for one repeat only
set tags {a b}
if {[lindex $argv 0] eq "-ref" && [file exists [file join [lindex $argv 1] results.tsv]]} {
    file delete -force [file join $base a]; file mkdir $base
    file copy [file normalize [lindex $argv 1]] [file join $base a]
    set tags {b}
}
foreach tag $tags {
    set dir [file join $base $tag]
    if {[catch {exec tclsh [ix::tool mc.tcl] -runs 10 -seed 1 -short 1 -jobs 3 -out $dir >@ stdout 2>@ stderr}]} {
        lappend fails "mc.tcl run '$tag' failed"
    }
}
set files {results.tsv}
foreach c {tt_mm_27 ss_mm_125 ff_mm_-40} { lappend files $c/runs.tsv $c/lin.tsv }
foreach f $files {
    set pa [file join $base a $f]; set pb [file join $base b $f]
    if {![file exists $pa] || ![file exists $pb]} { lappend fails "$f missing"; continue }
    set ta [ix::slurp $pa]; set tb [ix::slurp $pb]
    if {[string match */runs.tsv $f]} {
        set n [llength [lsearch -all -regexp [split $ta \n] {^\d+\t}]]
        if {$n != 10} { lappend fails "$f holds $n runs, expected 10" }
    }
    if {$ta ne $tb} { lappend fails "$f differs between the two runs" }
}
# the two runs must also differ from run to run inside one MC (draws happen)
set r [ix::slurp [file join $base a tt_mm_27 runs.tsv]]
set lsb [lsort -unique [lmap l [lsearch -all -inline -regexp [split $r \n] {^\d+\t}] {lindex [split $l \t] 1}]]
if {[llength $lsb] < 2} { lappend fails "all runs identical: no mismatch drawn" }
if {[llength $fails]} { puts "FAIL test_mc_repro: [join $fails {; }]"; exit 1 }
puts "PASS test_mc_repro: 3 corners x 10 runs identical for seed 1"
exit 0
