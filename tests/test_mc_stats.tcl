#!/usr/bin/env tclsh
# tests/test_mc_stats.tcl -- the statistics of the Monte-Carlo study on
# inputs with known answers (no simulation):
#   normal tail Q(z) against tabulated values, down to z = 20;
#   Clopper-Pearson lower yield bound (0 fails: 1 - 0.05^(1/n));
#   the hand prediction for 5 bits (sigma DNL carry 5.57 s, INL 2.78 s);
#   the yield analysis on synthetic runs: a planted failing run is counted,
#   the per-code margin is (L - |mu|)/sigma of the widest code, a scalar
#   row's margin is the distance of its mean to the nearer limit.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow common.tcl]
source [file join $root flow char metrics.tcl]
source [file join $root flow mc mc_predict.tcl]
source [file join $root flow mc mc_yield.tcl]
set bad 0
proc near {name got want tol} {
    if {![string is double -strict $got] || abs($got - $want) > $tol} {
        puts "FAIL test_mc_stats.$name: got $got, want $want +- $tol"; set ::bad 1
    } else { puts "PASS test_mc_stats.$name: $got" }
}
# Q(z): Abramowitz & Stegun table 26.1 values
foreach {z q} {0 0.5 1 0.158655254 1.96 0.0249978951 3 1.34989803e-3 4 3.16712418e-5
               6 9.86587645e-10 10 7.61985302e-24 20 2.75362412e-89} {
    near "Q($z)" [expr {10 ** [mcstat::log10q $z]}] $q [expr {1e-7 * $q}]
}
near "Q(-1)" [expr {10 ** [mcstat::log10q -1]}] 0.841344746 1e-8
near "yield_lo 0/200" [mcstat::yield_lo 0 200] [expr {0.05 ** (1 / 200.0)}] 1e-9
# 1 fail of 200: 95 % upper bound of p is 0.0235 (binomial tables)
near "yield_lo 1/200" [mcstat::yield_lo 1 200] 0.97650 1e-4
near "pred DNL carry (5 bits)" [mcpred::sigma_dnl_carry 1.0 5] [expr {sqrt(30.97)}] 1e-3
near "pred INL max (5 bits)" [mcpred::sigma_inl_max 1.0 5] [expr {sqrt(240.0 / 31)}] 1e-9

# synthetic study: 3 codes of DNL with sigma 0.01, 0.02, 0.05 and mean 0.1
# on the widest; 200 runs drawn from a fixed seed; run 7 planted at 0.3
# the spec procs of the block's table, with rows of our own
source [ix::tool spec.tcl]
set spec::rows {}
spec::row metric dnl_lsb unit LSB max 0.25 abs 1
spec::row metric gain_err_pct unit % max 3.0 abs 1
expr {srand(7)}
set runs {}
for {set r 0} {$r < 200} {incr r} {
    set d [list [expr {0.01 * [mcpred::gauss]}] [expr {0.02 * [mcpred::gauss]}] [expr {0.1 + 0.05 * [mcpred::gauss]}]]
    if {$r == 7} { lset d 0 0.3 }
    lappend runs [dict create fig [dict create gain_err_pct [expr {1.0 + 0.5 * [mcpred::gauss]}]] dnl $d inl {0 0}]
}
set res [mcyield::analyse $runs]
foreach r $res { dict set by [dict get $r metric] $r }
set dn [dict get $by dnl_lsb]
near "planted fail counted" [dict get $dn fails] 1 0
set col [lmap run $runs {lindex [dict get $run dnl] 2}]
set want [expr {(0.25 - abs([mcstat::mean $col])) / [mcstat::std $col]}]
near "per-code margin (widest code)" [dict get $dn margin] $want 1e-9
if {[dict get $dn at] ne "DNL 2-3"} { puts "FAIL test_mc_stats.margin_code: at [dict get $dn at], want DNL 2-3"; set bad 1 }
set g [dict get $by gain_err_pct]
set gv [lmap run $runs {dict get $run fig gain_err_pct}]
near "scalar margin" [dict get $g margin] [expr {(3.0 - [mcstat::mean $gv]) / [mcstat::std $gv]}] 1e-9
near "scalar yield" [dict get $g yield] 1.0 0
puts [expr {$bad ? "FAIL test_mc_stats" : "PASS test_mc_stats"}]
exit $bad
