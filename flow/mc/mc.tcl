#!/usr/bin/env tclsh
# flow/mc/mc.tcl -- mismatch Monte Carlo of a block (issues M2, M6, M10).
#   tclsh flow/mc/mc.tcl [-block ixsteer] [-view sch|ext] [-runs N] [-seed S]
#         [-corners {tt_mm:27 ...}] [-short 0|1] [-draws D] [-jobs J]
#         [-chunk C] [-out DIR] [-unit XU0_0] [-dut FILE] [-yield_min 200]
#         [-models trim|kit]
# 1. single-device studies (schematic view, skipped with -short 1): D
#    fixed-seed draws with only one unit's source transistor mismatched
#    (every other device in the mismatch-free wrappers), at each corner;
#    and D draws with only the reference transistor mismatched (first
#    corner). DUT at full scale.
# 2. full MC: all devices mismatched, N runs per corner, DC transfer of all
#    codes at the block's VDD, DNL/INL (endpoint fit), gain, LSB, FS per run.
#    -view ext runs it on the flat extracted netlist (flow/mc/mc_block.tcl: ext):
#    every extracted device is an instance of a kit model and draws its own
#    mismatch (tests/test_mc_draws.tcl shows it).
# 3. with N >= -yield_min runs: the yield against every matching-dependent
#    spec row, fitted sigmas and margins (flow/mc/mc_yield.tcl), printed and
#    written to <out>/yield.tsv.
# -models trim (default): the kit's .lib section with only the MOS size bins
# the DUT uses (flow/mc/mc_models.tcl): the same models, a reset 5-8x faster;
# a seed then gives other (equally distributed) draws than with the kit's
# full library (-models kit).
# Runs are split into chunks of C runs (default: about 4 chunks per job),
# one ngspice process each; run r's draws depend on (seed, r) only, so the
# numbers do not depend on -jobs or -chunk.
# Writes <out>/results.tsv (rows "<mc|mc_ext> corner temp metric value"),
# <out>/<corner>_<temp>/runs.tsv (per run) and lin.tsv (per-code DNL/INL),
# <out>/unit_<corner>_<temp>/draws.tsv, <out>/ref_<corner>_<temp>/draws.tsv,
# <out>/timing.tsv (process and wall seconds per draw, machine load).
# A crashed or short ngspice run gives run_ok 0 and exit 1: never fewer runs.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] mc_block.tcl]
source [file join [file dirname [info script]] .. char metrics.tcl]
source [file join [file dirname [info script]] mc_variant.tcl]
source [file join [file dirname [info script]] mc_deck.tcl]
source [file join [file dirname [info script]] .. char audit.tcl]
source [file join [file dirname [info script]] .. jobs.tcl]
source [file join [file dirname [info script]] mc_stats.tcl]
source [file join [file dirname [info script]] mc_predict.tcl]
source [file join [file dirname [info script]] mc_yield.tcl]
source [file join [file dirname [info script]] mc_models.tcl]

set usage "tclsh flow/mc/mc.tcl ?-block NAME? ?-view sch|ext? ?-runs N? ?-seed S? ?-corners {lib:temp ...}? ?-short 0|1? ?-draws D? ?-jobs J? ?-chunk C? ?-out DIR? ?-unit INST? ?-dut FILE? ?-yield_min N? ?-models trim|kit?"
array set opt [ix::opts {-block ixsteer -view sch -runs 30 -seed 1 -corners {} -short 0 -draws 150 -jobs 0
    -chunk 0 -out {} -unit XU0_0 -dut {} -yield_min 200 -models trim} $usage]
if {$opt(-view) ni {sch ext}} { ix::usage $usage "-view '$opt(-view)'" }
if {$opt(-models) ni {trim kit}} { ix::usage $usage "-models '$opt(-models)'" }
foreach k {-runs -seed -draws -yield_min} {
    if {![string is integer -strict $opt($k)] || $opt($k) < 1} { ix::die "$k must be a positive integer" }
}
foreach k {-jobs -chunk} {
    if {![string is integer -strict $opt($k)] || $opt($k) < 0} { ix::die "$k must be a non-negative integer" }
}
# a sigma with its confidence interval needs 3 values (Wilson-Hilferty)
if {$opt(-runs) < 3 || $opt(-draws) < 3} { ix::die "-runs and -draws must be at least 3 (a sigma and its interval)" }
# run seeds seed*100000 + r must stay distinct and inside ngspice's int
set maxruns [expr {max($opt(-runs), $opt(-short) || $opt(-view) eq "ext" ? 0 : $opt(-draws))}]
if {$maxruns > $mcdeck::seedstep} { ix::die "at most $mcdeck::seedstep runs or draws per seed" }
if {[mcdeck::run_seed $opt(-seed) $maxruns] >= 2**31} { ix::die "-seed $opt(-seed) too large (seed x $mcdeck::seedstep + runs must stay below 2^31)" }
set B [block::get $opt(-block)]
ix::pdk
ix::need ngspice
set view $opt(-view)
set label [expr {$view eq "sch" ? "mc" : "mc_ext"}]
set codes [dict get $B codes]; set M [expr {$codes - 1}]
set nbits [llength [dict get $B data]]
set jobs $opt(-jobs)
if {$jobs <= 0} { set jobs [expr {[catch {exec nproc} n] ? 2 : $n}] }
set out [file normalize [expr {$opt(-out) ne "" ? $opt(-out) : [file join $ix::root [dict get $B mc_out $view]]}]]
# corners: lib:temp tokens, default the block's MC corners
set corners {}
if {$opt(-corners) eq ""} {
    set corners [dict get $B mc_corners]
} else {
    foreach tok $opt(-corners) {
        if {![regexp {^(\w+):(-?\d+)$} $tok -> c t]} { ix::die "corner '$tok' is not lib:temp (e.g. tt_mm:27)" }
        lappend corners [list $c $t]
    }
}
# the DUT: the schematic, or the extracted netlist (pin order must be the
# block's contract: flow/pinorder.tcl runs before, this is the last guard)
set dut [expr {$opt(-dut) ne "" ? [file normalize $opt(-dut)] : [block::path $B $view]}]
if {![file exists $dut]} {
    ix::die "no $view netlist $dut[expr {$view eq "ext" ? " (run 'make extract')" : ""}]"
}
# a clocked block's schematic is read on its analog core (mc_block.tcl,
# sch_core): operating points, the retimed lines driven per code
if {$view eq "sch"} { set B [block::core $B] }
set ports [block::ports $dut [dict get $B subckt]]
if {$ports ne [dict get $B pins]} {
    ix::die "$dut: .subckt [dict get $B subckt] ports '$ports' differ from the block's '[dict get $B pins]'"
}
set studies [expr {!$opt(-short) && $view eq "sch"}]
# the single-device studies (the lab's method: one unit, then the
# reference, mismatched alone) need the block's unit cell and reference
# names (descriptor key mc: unit_cell, unit_dev, ref_dev)
if {$studies && ![dict exists $B unit_dev]} {
    puts "  (no single-device study: blocks/[dict get $B name]/block.tcl names no unit cell for it)"
    set studies 0
}

# ---- decks: chunks of runs, one ngspice process each ------------------------
file delete -force $out
file mkdir $out
if {$opt(-models) eq "trim"} {
    foreach lib [lsort -unique [lmap ct $corners {lindex $ct 0}]] {
        dict set mcdeck::models $lib [mcmodels::write [file join $out models] $lib [list $dut]]
    }
}
# work items: name dir kind corner temp runs codes
set items {}
proc chunks {n size} {
    set l {}
    for {set r0 0} {$r0 < $n} {incr r0 $size} {
        set c {}; for {set r $r0} {$r < min($n, $r0 + $size)} {incr r} { lappend c $r }
        lappend l $c
    }
    return $l
}
set total [expr {[llength $corners] * $opt(-runs) + ($studies ? ([llength $corners] + 1) * $opt(-draws) : 0)}]
# about four chunks per job: the last processes to finish are short, and a
# process's own cost (two model parses, ~5 s) stays a few % of its runs
set chunk [expr {$opt(-chunk) > 0 ? $opt(-chunk) : max(10, int(ceil($total / (4.0 * $jobs))))}]
set joblist {}; set meta [dict create]
proc add_job {name dir kind c t runs codes dutfile} {
    global joblist meta B opt
    mcdeck::write $dir $B $dutfile $c $t $runs $opt(-seed) $codes
    lappend joblist [list $name $dir]
    dict set meta $name [list $kind $c $t $runs [expr {[lindex $codes 1] - [lindex $codes 0] + 1}]]
}
foreach ct $corners {
    lassign $ct c t
    set i 0
    foreach runs [chunks $opt(-runs) $chunk] {
        add_job ${c}_$t.[incr i] [file join $out ${c}_$t chunk$i] mc $c $t $runs [list 0 $M] $dut
    }
}
if {$studies} {
    set vdir [file join $out variant]
    set dut_u [mcvar::write [file join $vdir unit] $B [list $opt(-unit)]]
    set dut_r [mcvar::write [file join $vdir ref] $B [list [dict get $B ref_dev]]]
    set study {}
    foreach ct $corners { lappend study [list unit {*}$ct $dut_u] }
    lappend study [list ref {*}[lindex $corners 0] $dut_r]
    foreach s $study {
        lassign $s kind c t d
        set i 0
        foreach runs [chunks $opt(-draws) $chunk] {
            add_job ${kind}_${c}_$t.[incr i] [file join $out ${kind}_${c}_$t chunk$i] study $c $t $runs [list $M $M] $d
        }
    }
}

proc loadavg {} { return [expr {[catch {lindex [ix::slurp /proc/loadavg] 0} l] ? "?" : $l}] }
puts "[dict get $B name] MC ($view view): runs $opt(-runs), seed $opt(-seed), corners [join [lmap ct $corners {join $ct :}] { }], short $opt(-short), models $opt(-models)"
puts "  $total draws in [llength $joblist] ngspice processes of <= $chunk runs, $jobs at once (load [loadavg])"
set load0 [loadavg]
# the flow the decks are run with (ix::fingerprints; the sign-off record
# refuses figures of another flow)
set flowfp [ix::made_flow]
set t0 [clock milliseconds]
set res [mcjobs::run $joblist $jobs]
set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
set load1 [loadavg]

# ---- analysis --------------------------------------------------------------
set rows {}; set failed 0
proc row {c t m v} { global rows label; lappend rows [join [list $label $c $t $m $v] \t] }
proc g {x} { return [format %.6g $x] }
proc f6 {x} { return [format %.6f $x] }

# load every chunk of one prefix; returns dict run -> code -> {ip in idd}, or
# {} when any chunk failed (the reason is recorded in its FAIL file)
proc load_set {prefix} {
    global out meta res failed
    set all [dict create]; set ok 1
    foreach name [lsort -dictionary [dict keys $meta]] {
        if {![string match $prefix.* $name]} continue
        lassign [dict get $meta $name] kind c t runs ncodes
        set dir [file join $out [lindex [split $name .] 0] chunk[lindex [split $name .] end]]
        set log [ix::slurp [file join $dir ngspice.log]]
        set why [mcdeck::problems $log $runs $ncodes [lindex [dict get $res $name] 0]]
        if {[llength $why]} {
            ix::spit [file join $dir FAIL] "[join $why {; }]\n"
            puts "FAIL mc: $name: [join $why {; }]"
            incr failed; set ok 0; continue
        }
        set d [mcdeck::parse $log]
        foreach r $runs { dict set all $r [dict get $d $r] }
    }
    return [expr {$ok ? $all : {}}]
}

# process seconds of the chunks of one prefix
proc cpu_of {prefix} {
    global res
    set s 0.0
    dict for {name v} $res { if {[string match $prefix.* $name]} { set s [expr {$s + [lindex $v 1]}] } }
    return $s
}

# single-device studies: relative sigma of the one device's current
set unit [dict create]
if {$studies} {
    foreach s $study {
        lassign $s kind c t
        set name ${kind}_${c}_$t
        set d [load_set $name]
        if {$d eq {}} { row $c $t run_ok 0; continue }
        set ifs {}; set lines [list "# draw\tI(OUTP) code $M (uA)"]
        foreach r [lsort -integer [dict keys $d]] {
            set i [lindex [dict get $d $r $M] 0]
            lappend ifs $i; lappend lines "$r\t[format %.6f [expr {$i * 1e6}]]"
        }
        ix::spit [file join $out $name draws.tsv] "[join $lines \n]\n"
        set n [llength $ifs]
        set m [mcstat::mean $ifs]; set sd [mcstat::std $ifs]
        lassign [mcstat::sigma_ci $sd $n] lo hi
        # unit: one unit's deviation over the nominal unit current (I_FS/M);
        # ref: the relative spread of all M units (full scale) it causes
        set base [expr {$kind eq "unit" ? $m / $M : $m}]
        row $c $t ${kind}_sigma_pct [g [expr {100 * $sd / $base}]]
        row $c $t ${kind}_sigma_ci_lo_pct [g [expr {100 * $lo / $base}]]
        row $c $t ${kind}_sigma_ci_hi_pct [g [expr {100 * $hi / $base}]]
        row $c $t ${kind}_draws $n
        row $c $t ${kind}_i_ua [g [expr {$base * 1e6}]]
        if {$kind eq "unit"} { dict set unit "$c $t" [expr {$sd / $base}] }
    }
}

# full MC per corner
set carry [expr {1 << ($nbits - 1)}]
set mid0 [expr {$M / 2}]; set mid1 [expr {$mid0 + 1}]
set tlines [list "# what\tcorner\tdraws\tprocesses\tprocess_s\tper_draw_s"]
set ytext {}; set ylines [list "# corner\ttemp\tmetric\tlimit\tunit\tn\tfails\tyield\tyield_lo95\tmean\tsigma\tmargin_sigma\tat\tlog10_pfail\tskew\tkurt\tmax_mean\tmax_sigma\tmax_margin"]
foreach ct $corners {
    lassign $ct c t
    set name ${c}_$t
    set d [load_set $name]
    row $c $t mc_runs_asked $opt(-runs)
    row $c $t mc_seed $opt(-seed)
    row $c $t made_flow $flowfp
    # what the decks simulated (flow/char/audit.tcl; flow/check.tcl holds
    # the model section, temperature, netlist and DC fixture of mc views)
    dict for {m v} [audit::of_run [file join $out $name chunk1] [dict get $B subckt] [dict get $B pins]] { row $c $t $m $v }
    if {$d eq {}} { row $c $t run_ok 0; row $c $t mc_runs 0; continue }
    set rl [list "# run\tlsb_ua\tmax_dnl\tmax_inl\tworst\tdnl_carry_${mid0}_$mid1\tinl_$mid0\tinl_$mid1\tgain_err_pct\tfs_ua\tidd_ma\toffset_lsb"]
    set ll [list "# run\tkind\tvalues (DNL: steps 1..$M, INL: codes 0..$M)"]
    set dnls {}; set inls {}; set worst 0.0; set lsbs {}; set wdnl 0.0; set winl 0.0; set gains {}
    set yruns {}
    foreach r [lsort -integer [dict keys $d]] {
        set ip {}; set idd {}
        for {set k 0} {$k <= $M} {incr k} {
            lassign [dict get $d $r $k] a b e
            lappend ip $a; lappend idd $e
        }
        set lin [metrics::linearity $ip]
        set fig [metrics::dc_one $ip $idd]
        set dnl [dict get $lin dnl]; set inl [dict get $lin inl]
        set md [dict get $fig dnl_lsb]; set mi [dict get $fig inl_lsb]
        set w [expr {max($md, $mi)}]; set worst [expr {max($worst, $w)}]
        set wdnl [expr {max($wdnl, $md)}]; set winl [expr {max($winl, $mi)}]
        lappend dnls $dnl; lappend inls $inl; lappend lsbs [dict get $lin lsb]; lappend gains [dict get $fig gain_err_pct]
        lappend yruns [dict create fig $fig dnl $dnl inl $inl]
        lappend rl [join [list $r [f6 [dict get $fig lsb_ua]] [f6 $md] [f6 $mi] [f6 $w] \
            [f6 [lindex $dnl [expr {$carry - 1}]]] [f6 [lindex $inl $mid0]] [f6 [lindex $inl $mid1]] \
            [f6 [dict get $fig gain_err_pct]] [f6 [dict get $fig fs_ua]] [expr {[dict exists $fig idd_ma] ? [f6 [dict get $fig idd_ma]] : "-"}] \
            [format %.4e [dict get $fig offset_lsb]]] \t]
        lappend ll "$r\tdnl\t[join [lmap x $dnl {f6 $x}] \t]" "$r\tinl\t[join [lmap x $inl {f6 $x}] \t]"
    }
    ix::spit [file join $out $name runs.tsv] "[join $rl \n]\n"
    ix::spit [file join $out $name lin.tsv] "[join $ll \n]\n"
    set sd [mcstat::std_cols $dnls]; set si [mcstat::std_cols $inls]
    set n [dict size $d]
    lassign [mcstat::sigma_ci [lindex $sd [expr {$carry - 1}]] $n] lo hi
    row $c $t run_ok 1
    row $c $t mc_runs $n
    row $c $t mc_worst_lsb [g $worst]
    row $c $t mc_worst_dnl [g $wdnl]
    row $c $t mc_worst_inl [g $winl]
    row $c $t sigma_dnl_carry [g [lindex $sd [expr {$carry - 1}]]]
    row $c $t sigma_dnl_carry_ci_lo [g $lo]
    row $c $t sigma_dnl_carry_ci_hi [g $hi]
    set kmax [metrics::argmaxabs $si]
    lassign [mcstat::sigma_ci [lindex $si $kmax] $n] lo hi
    row $c $t sigma_inl_max [g [lindex $si $kmax]]
    row $c $t sigma_inl_max_code $kmax
    row $c $t sigma_inl_max_ci_lo [g $lo]
    row $c $t sigma_inl_max_ci_hi [g $hi]
    row $c $t sigma_inl_mid [g [lindex $si $mid0]]
    set sl [expr {100 * [mcstat::std $lsbs] / [mcstat::mean $lsbs]}]
    lassign [mcstat::sigma_ci $sl $n] lo hi
    row $c $t sigma_lsb_pct [g $sl]
    row $c $t sigma_lsb_ci_lo_pct [g $lo]
    row $c $t sigma_lsb_ci_hi_pct [g $hi]
    row $c $t gain_err_mean_pct [g [mcstat::mean $gains]]
    row $c $t gain_err_sigma_pct [g [mcstat::std $gains]]
    if {[dict exists $unit "$c $t"]} {
        set s [dict get $unit "$c $t"]
        row $c $t pred_sigma_dnl_carry [g [mcpred::sigma_dnl_carry $s $nbits]]
        row $c $t pred_sigma_inl_max [g [mcpred::sigma_inl_max $s $nbits]]
        # the reference has the unit's size and bias: its spread is taken
        # equal to the unit's at every corner (checked at the first corner)
        row $c $t pred_sigma_lsb_pct [g [expr {100 * [mcpred::sigma_lsb $s $s $nbits]}]]
        # the model Monte Carlo of the worst of N runs costs N x 400 model
        # runs in Tcl: only for the short studies it is meant for
        if {$opt(-runs) <= 100} {
            lassign [mcpred::expected_worst $s $opt(-runs) $nbits] ed ei pd pi qd qi
            row $c $t pred_worst_dnl_p10 [g $qd]
            row $c $t pred_worst_inl_p10 [g $qi]
            row $c $t pred_worst_dnl [g $ed]
            row $c $t pred_worst_inl [g $ei]
            row $c $t pred_worst_dnl_p90 [g $pd]
            row $c $t pred_worst_inl_p90 [g $pi]
        }
    }
    # run time goes to timing.tsv only: results.tsv must repeat bit for bit
    set cpu [cpu_of $name]
    lappend tlines [join [list mc "$c $t" $n [llength [lsearch -all -glob [dict keys $res] $name.*]] [format %.1f $cpu] [format %.3f [expr {$cpu / $n}]]] \t]
    if {$n != $opt(-runs)} { incr failed; puts "FAIL mc: $name: $n runs of $opt(-runs)" }
    puts [format "  %-12s runs %d/%d  worst max(|DNL|,|INL|) %.4f LSB  sigma DNL carry %.4f  sigma INL(max) %.4f  %.2f s/draw" \
        $name $n $opt(-runs) $worst [lindex $sd [expr {$carry - 1}]] [lindex $si $kmax] [expr {$cpu / $n}]]
    if {$worst > 0.5} { incr failed; puts "FAIL mc: $name: worst $worst LSB > 0.5 LSB" }
    # yield against the matching-dependent spec rows
    if {$n >= $opt(-yield_min)} {
        if {![info exists spec::rows]} { source [ix::tool spec.tcl] }
        set yr [mcyield::analyse $yruns]
        append ytext "[mcyield::table "$c $t C ($view view, $n runs, seed $opt(-seed))" $yr]\n\n"
        foreach r $yr {
            set m [dict get $r metric]
            foreach {k key} {yield yield yield_lo95 yield_lo margin_sigma margin log10_pfail log10_pfail mean mean sigma sigma} {
                row $c $t ${k}_$m [expr {[dict get $r $key] in {Inf -Inf} ? [dict get $r $key] : [g [dict get $r $key]]}]
            }
            set f {}
            foreach k {metric limit unit n fails yield yield_lo mean sigma margin at log10_pfail skew kurt max_mean max_sigma max_margin} {
                set v [expr {[dict exists $r $k] ? [dict get $r $k] : "-"}]
                lappend f [expr {[string is double -strict $v] && ![string is integer -strict $v] ? [g $v] : $v}]
            }
            lappend ylines [join [list $c $t {*}[lrange $f 0 end]] \t]
        }
    }
}
foreach s [expr {$studies ? $study : {}}] {
    lassign $s kind c t
    set name ${kind}_${c}_$t
    set cpu [cpu_of $name]
    lappend tlines [join [list $kind "$c $t" $opt(-draws) [llength [lsearch -all -glob [dict keys $res] $name.*]] [format %.1f $cpu] [format %.3f [expr {$cpu / $opt(-draws)}]]] \t]
}
lappend tlines "# wall_s\t[format %.1f $wall]" "# jobs\t$jobs" "# chunk\t$chunk" "# processes\t[llength $joblist]" \
    "# loadavg_start\t$load0" "# loadavg_end\t$load1" "# nproc\t[expr {[catch {exec nproc} np] ? "?" : $np}]"
ix::spit [file join $out timing.tsv] "[join $tlines \n]\n"
ix::spit [file join $out results.tsv] "[join $rows \n]\n"
if {$ytext ne ""} {
    ix::spit [file join $out yield.tsv] "[join $ylines \n]\n"
    ix::spit [file join $out yield.txt] $ytext
    puts "\n$ytext"
} elseif {$opt(-runs) < $opt(-yield_min)} {
    puts "  (no yield table: $opt(-runs) runs < $opt(-yield_min); a yield needs at least that many)"
}
puts [format "MC done in %.0f s wall (load %s -> %s); results in %s" $wall $load0 $load1 [file join $out results.tsv]]
if {$failed} { puts "FAIL mc: $failed job(s) failed, were short or exceeded 0.5 LSB"; exit 1 }
