#!/usr/bin/env tclsh
# flow/mc/mc.tcl -- mismatch Monte Carlo of ixsteer (issue M2).
#   tclsh flow/mc/mc.tcl -runs N -seed S [-short 0|1] [-draws D] [-jobs J]
#                     [-out build/mc] [-unit XU0_0]
# 1. single-device studies (skipped with -short 1): D fixed-seed draws with
#    only one unit's source transistor mismatched (every other device in the
#    mismatch-free wrappers), at each MC corner; and D draws with only the
#    reference transistor mismatched (tt_mm 27). DUT at code 31, VDD 1.8 V.
# 2. full MC: all devices mismatched, N runs per corner, DC transfer of all
#    32 codes at VDD 1.8 V, DNL/INL (endpoint fit) per run.
# Writes <out>/results.tsv (rows "mc corner temp metric value"),
# <out>/<corner>_<temp>/runs.tsv (per run) and lin.tsv (per-code DNL/INL),
# <out>/unit_<corner>_<temp>/draws.tsv, <out>/ref_tt_mm_27/draws.tsv.
# A crashed or short ngspice run gives run_ok 0 and exit 1: never fewer runs.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. char metrics.tcl]
source [file join [file dirname [info script]] mc_variant.tcl]
source [file join [file dirname [info script]] mc_deck.tcl]
source [file join [file dirname [info script]] .. jobs.tcl]
source [file join [file dirname [info script]] mc_stats.tcl]
source [file join [file dirname [info script]] mc_predict.tcl]

array set opt [ix::opts [list -runs 30 -seed 1 -short 0 -draws 150 -jobs 0 -out [ix::bld mc] -unit XU0_0] \
    "tclsh flow/mc/mc.tcl ?-runs N? ?-seed S? ?-short 0|1? ?-draws D? ?-jobs J? ?-out DIR? ?-unit XUb_n?"]
ix::pdk
ix::need ngspice
foreach k {-runs -seed -draws} {
    if {![string is integer -strict $opt($k)] || $opt($k) < 1} { ix::die "$k must be a positive integer" }
}
if {$opt(-runs) < 2} { ix::die "-runs must be at least 2 (a sigma needs two runs)" }
set jobs $opt(-jobs)
if {$jobs <= 0} { set jobs [expr {[catch {exec nproc} n] ? 2 : $n}] }
set out [file normalize $opt(-out)]
set corners {{tt_mm 27} {ss_mm 125} {ff_mm -40}}
set allcodes {}; for {set k 0} {$k < 32} {incr k} { lappend allcodes $k }

# ---- decks ---------------------------------------------------------------
file delete -force $out
file mkdir $out
set joblist {}; set meta [dict create]
if {!$opt(-short)} {
    set vdir [file join $out variant]
    set dut_u [mcvar::write [file join $vdir unit] [list $opt(-unit)]]
    set dut_r [mcvar::write [file join $vdir ref] {XMREF}]
    foreach ct $corners {
        lassign $ct c t
        set name unit_${c}_$t; set dir [file join $out $name]
        mcdeck::write $dir $dut_u $c $t $opt(-draws) $opt(-seed) {31}
        lappend joblist [list $name $dir]; dict set meta $name [list study $c $t $opt(-draws) 1]
    }
    set name ref_tt_mm_27; set dir [file join $out $name]
    mcdeck::write $dir $dut_r tt_mm 27 $opt(-draws) $opt(-seed) {31}
    lappend joblist [list $name $dir]; dict set meta $name [list study tt_mm 27 $opt(-draws) 1]
}
set dut [mcvar::write {} all]
foreach ct $corners {
    lassign $ct c t
    set name ${c}_$t; set dir [file join $out $name]
    mcdeck::write $dir $dut $c $t $opt(-runs) $opt(-seed) $allcodes
    # full MC first: they are the longest jobs
    set joblist [linsert $joblist 0 [list $name $dir]]
    dict set meta $name [list mc $c $t $opt(-runs) 32]
}

puts "ixsteer MC: runs $opt(-runs), seed $opt(-seed), short $opt(-short), [llength $joblist] ngspice jobs, $jobs in parallel"
set t0 [clock milliseconds]
set res [mcjobs::run $joblist $jobs]

# ---- analysis --------------------------------------------------------------
set rows {}; set failed 0
proc row {c t m v} { global rows; lappend rows [join [list mc $c $t $m $v] \t] }
proc g {x} { return [format %.6g $x] }
proc f6 {x} { return [format %.6f $x] }

# load and check one job; returns the parsed dict or {} (and records why)
proc load_job {name} {
    global out meta res failed
    lassign [dict get $meta $name] kind c t n ncodes
    set dir [file join $out $name]
    set log [ix::slurp [file join $dir ngspice.log]]
    set why [mcdeck::problems $log $n $ncodes [lindex [dict get $res $name] 0]]
    if {[llength $why]} {
        ix::spit [file join $dir FAIL] "[join $why {; }]\n"
        puts "FAIL mc: $name: [join $why {; }]"
        incr failed
        return {}
    }
    return [mcdeck::parse $log]
}

# single-device studies: relative sigma of the one device's current
set unit [dict create]
foreach name [lsort [dict keys $meta]] {
    lassign [dict get $meta $name] kind c t n
    if {$kind ne "study"} continue
    set d [load_job $name]
    if {$d eq {}} { row $c $t run_ok 0; continue }
    set ifs {}; set lines [list "# draw\tI(OUTP) code 31 (uA)"]
    dict for {r codes} $d {
        set i [lindex [dict get $codes 31] 0]
        lappend ifs $i; lappend lines "$r\t[format %.6f [expr {$i * 1e6}]]"
    }
    ix::spit [file join $out $name draws.tsv] "[join $lines \n]\n"
    set m [mcstat::mean $ifs]; set s [mcstat::std $ifs]
    lassign [mcstat::sigma_ci $s $n] lo hi
    # unit: one unit's deviation over the nominal unit current (I_FS/31);
    # ref: the relative spread of all 31 units (full scale) it causes
    set base [expr {[string match unit_* $name] ? $m / 31.0 : $m}]
    set pfx [expr {[string match unit_* $name] ? "unit" : "ref"}]
    row $c $t ${pfx}_sigma_pct [g [expr {100 * $s / $base}]]
    row $c $t ${pfx}_sigma_ci_lo_pct [g [expr {100 * $lo / $base}]]
    row $c $t ${pfx}_sigma_ci_hi_pct [g [expr {100 * $hi / $base}]]
    row $c $t ${pfx}_draws $n
    row $c $t ${pfx}_i_ua [g [expr {$base * 1e6}]]
    if {$pfx eq "unit"} { dict set unit "$c $t" [expr {$s / $base}] }
}

# full MC per corner
foreach ct $corners {
    lassign $ct c t
    set name ${c}_$t
    set d [load_job $name]
    row $c $t mc_runs_asked $opt(-runs)
    row $c $t mc_seed $opt(-seed)
    if {$d eq {}} { row $c $t run_ok 0; row $c $t mc_runs 0; continue }
    set rl [list "# run\tlsb_ua\tmax_dnl\tmax_inl\tworst\tdnl_16\tinl_15\tinl_16"]
    set ll [list "# run\tkind\tvalues (DNL: steps 1..31, INL: codes 0..31), LSB"]
    set dnls {}; set inls {}; set worst 0.0; set lsbs {}; set wdnl 0.0; set winl 0.0
    dict for {r codes} $d {
        set iv {}
        for {set k 0} {$k < 32} {incr k} { lappend iv [lindex [dict get $codes $k] 0] }
        set lin [metrics::linearity $iv]
        set dnl [dict get $lin dnl]; set inl [dict get $lin inl]
        set md [metrics::maxabs $dnl]; set mi [metrics::maxabs $inl]
        set w [expr {max($md, $mi)}]; set worst [expr {max($worst, $w)}]
        set wdnl [expr {max($wdnl, $md)}]; set winl [expr {max($winl, $mi)}]
        lappend dnls $dnl; lappend inls $inl; lappend lsbs [dict get $lin lsb]
        lappend rl [join [list $r [f6 [expr {[dict get $lin lsb] * 1e6}]] [f6 $md] [f6 $mi] [f6 $w] \
            [f6 [lindex $dnl 15]] [f6 [lindex $inl 15]] [f6 [lindex $inl 16]]] \t]
        lappend ll "$r\tdnl\t[join [lmap x $dnl {f6 $x}] \t]" "$r\tinl\t[join [lmap x $inl {f6 $x}] \t]"
    }
    ix::spit [file join $out $name runs.tsv] "[join $rl \n]\n"
    ix::spit [file join $out $name lin.tsv] "[join $ll \n]\n"
    set sd [mcstat::std_cols $dnls]; set si [mcstat::std_cols $inls]
    set n [dict size $d]
    lassign [mcstat::sigma_ci [lindex $sd 15] $n] lo hi
    row $c $t run_ok 1
    row $c $t mc_runs $n
    row $c $t mc_worst_lsb [g $worst]
    row $c $t mc_worst_dnl [g $wdnl]
    row $c $t mc_worst_inl [g $winl]
    row $c $t sigma_dnl_16 [g [lindex $sd 15]]
    row $c $t sigma_dnl_16_ci_lo [g $lo]
    row $c $t sigma_dnl_16_ci_hi [g $hi]
    set kmax [metrics::argmaxabs $si]
    lassign [mcstat::sigma_ci [lindex $si $kmax] $n] lo hi
    row $c $t sigma_inl_max [g [lindex $si $kmax]]
    row $c $t sigma_inl_max_code $kmax
    row $c $t sigma_inl_max_ci_lo [g $lo]
    row $c $t sigma_inl_max_ci_hi [g $hi]
    row $c $t sigma_inl_15 [g [lindex $si 15]]
    set sl [expr {100 * [mcstat::std $lsbs] / [mcstat::mean $lsbs]}]
    lassign [mcstat::sigma_ci $sl $n] lo hi
    row $c $t sigma_lsb_pct [g $sl]
    row $c $t sigma_lsb_ci_lo_pct [g $lo]
    row $c $t sigma_lsb_ci_hi_pct [g $hi]
    if {[dict exists $unit "$c $t"]} {
        set s [dict get $unit "$c $t"]
        row $c $t pred_sigma_dnl_16 [g [mcpred::sigma_dnl16 $s]]
        row $c $t pred_sigma_inl_max [g [mcpred::sigma_inl_max $s]]
        # the reference has the unit's size and bias: its spread is taken
        # equal to the unit's at every corner (checked at tt_mm 27 C)
        row $c $t pred_sigma_lsb_pct [g [expr {100 * [mcpred::sigma_lsb $s $s]}]]
        lassign [mcpred::expected_worst $s $opt(-runs)] ed ei pd pi qd qi
        row $c $t pred_worst_dnl_p10 [g $qd]
        row $c $t pred_worst_inl_p10 [g $qi]
        row $c $t pred_worst_dnl [g $ed]
        row $c $t pred_worst_inl [g $ei]
        row $c $t pred_worst_dnl_p90 [g $pd]
        row $c $t pred_worst_inl_p90 [g $pi]
    }
    if {$n != $opt(-runs)} { incr failed; puts "FAIL mc: $name: $n runs of $opt(-runs)" }
    puts [format "  %-10s runs %d/%d  worst max(|DNL|,|INL|) %.4f LSB  sigma DNL16 %.4f  sigma INL(max) %.4f" \
        $name $n $opt(-runs) $worst [lindex $sd 15] [lindex $si $kmax]]
    if {$worst > 0.5} { incr failed; puts "FAIL mc: $name: worst $worst LSB > 0.5 LSB" }
}

ix::spit [file join $out results.tsv] "[join $rows \n]\n"
puts [format "MC done in %.0f s; results in %s" [expr {([clock milliseconds] - $t0) / 1000.0}] [file join $out results.tsv]]
if {$failed} { puts "FAIL mc: $failed job(s) failed, were short or exceeded 0.5 LSB"; exit 1 }
