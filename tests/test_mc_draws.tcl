#!/usr/bin/env tclsh
# tests/test_mc_draws.tcl -- mismatch really applies per device on the flat
# extracted netlist (issue M6 item 6). The extracted devices are instances
# of the kit's models; in a *_mm corner each instance's delvto carries its
# own AGAUSS draw, sigma = sw_mm_vth0 / sqrt(W L) (the kit's models_fet).
# ngspice reports every instance's delvto (`show m : delvto`); this test
# reads them for the block's unit sources (block table: unit_model, unit_w,
# unit_l, gate on the iref pin) and checks, on the extracted view with the
# model library the Monte Carlo uses (flow/mc/mc_models.tcl):
#   1. the draws differ from device to device, and their spread over the
#      devices (4 runs pooled) matches the kit's sigma (99.9 % chi-square
#      interval) with a mean near 0;
#   2. from run to run every device draws anew;
#   3. the same seed gives the same draws in a fresh process (run 1 alone
#      equals run 1 after run 0: the draws depend on the run's seed only);
#   4. negative control: without mismatch (corner tt) the spread is 0 and
#      check 1 fails, so check 1 can fail.
# And how the random stream is shared out, on the kit's own library
# (blocks/<block>/mismatch.md, section 6.4):
#   5. the draws follow the position of a device in the netlist (three
#      unit-model devices, lines reversed: the values move with the lines);
#   6. a device of another model between two unit-model devices changes the
#      later device's draw (the stream is not one number per device for
#      every model), so two netlists with the same devices in different
#      orders give different devices different numbers;
#   7. the single-device study variants (flow/mc/mc_variant.tcl) keep the
#      stream: the reference and the unit source draw in them what they
#      draw in the full schematic MC of the same seed (on the MC's library).
#   tclsh tests/test_mc_draws.tcl [-block ixsteer] [-netlist FILE]
# Prints PASS/FAIL lines; exit 1 on any failure.
source [file join [file dirname [info script]] .. flow common.tcl]
source [file join $ix::root flow mc mc_block.tcl]
source [file join $ix::root flow mc mc_deck.tcl]
source [file join $ix::root flow mc mc_stats.tcl]
array set opt [ix::opts {-block ixsteer -netlist {}} "tclsh tests/test_mc_draws.tcl ?-block NAME? ?-netlist FILE?"]
ix::pdk
ix::need ngspice
set B [block::get $opt(-block)]
set net [expr {$opt(-netlist) ne "" ? [file normalize $opt(-netlist)] : [block::path $B ext]}]
if {![file exists $net]} { ix::die "no extracted netlist $net (run 'make extract')" }
set work [ix::bld test_mc_draws]
file delete -force $work
set fails 0
set summary {}
proc check {name ok detail} {
    global fails summary
    set line "[expr {$ok ? "PASS" : "FAIL"}] test_mc_draws.$name: $detail"
    puts $line; lappend summary $line
    if {!$ok} { incr fails }
}

# delvto of every MOS instance printed by `show m : delvto`: dict name -> value
# (ngspice cuts the names to 21 characters)
proc show_delvto {log} {
    set d [dict create]; set names {}
    foreach line [split $log \n] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "device"} { set names [lrange $f 1 end] }
        if {[lindex $f 0] eq "delvto"} { foreach n $names v [lrange $f 1 end] { dict set d $n $v } }
    }
    return $d
}
# run one deck text in build/, return its log (FAIL on a broken run)
proc spice {name text} {
    global work
    set dir [file join $work $name]
    file mkdir $dir
    ix::spit [file join $dir deck.spice] $text
    ix::spit [file join $dir .spiceinit] "set num_threads=1\n"
    set rc [catch {exec sh -c "cd [list $dir] && OMP_NUM_THREADS=1 ngspice -b deck.spice" 2>@1} log]
    ix::spit [file join $dir ngspice.log] $log
    set why [ix::log_problems $log $rc 0]
    if {[llength $why]} { ix::die "$name: [join $why {; }] (see $dir/ngspice.log)" }
    return $log
}

# the unit sources of the flat netlist: model, W, L, gate on the iref net
# (extresist splits a net into name.tN nodes: the base name counts)
set model [dict get $B unit_model]; set ipin [lindex [dict get $B iref] 0]
regsub -all {\n\+} [ix::slurp $net] { } txt
set units {}
foreach line [split $txt \n] {
    set w [regexp -all -inline {\S+} $line]
    if {![string match {[Xx]*} [lindex $w 0]] || [lindex $w 5] ne $model} continue
    if {[lindex [split [lindex $w 2] .] 0] ne $ipin} continue
    if {[lsearch -exact $w w=[dict get $B unit_w]] < 0 || [lsearch -exact $w l=[dict get $B unit_l]] < 0} continue
    lappend units [string tolower [lindex $w 0]]
}
set nu [llength $units]
check units [expr {$nu >= [dict get $B codes] - 1}] "$nu unit-source devices ($model w=[dict get $B unit_w] l=[dict get $B unit_l], gate on $ipin) in [file tail $net]"

# the kit's mismatch coefficient of the model and the expected sigma
set glob [file join [ix::kit] libs.tech combined continuous models_global.spice]
if {![regexp "sw_mm_vth0_${model}\\s*=\\s*(\\S+)" [ix::slurp $glob] -> avt]} { ix::die "no sw_mm_vth0_$model in $glob" }
set sig [expr {$avt / sqrt([dict get $B unit_w] * [dict get $B unit_l])}]

# one ngspice process: the given runs of seed 1, delvto of every MOS device,
# on the model library the Monte Carlo uses (flow/mc/mc_models.tcl, trimmed)
source [file join $ix::root flow mc mc_models.tcl]
proc draws {name lib runs} {
    global B net work
    set dir [file join $work $name]
    file mkdir $dir
    set t "* delvto of every device, $lib, runs $runs (tests/test_mc_draws.tcl)\n"
    append t ".lib [mcmodels::write [file join $work models] $lib [list $net]] $lib\n.temp 27\n.include $net\n[mcdeck::bench $B [dict get $B subckt]]"
    append t ".control\n"
    foreach r $runs {
        append t "setseed [mcdeck::run_seed 1 $r]\nreset\nop\necho \"@@run $r\"\nshow m : delvto\ndestroy all\n"
    }
    append t "echo \"@@end\"\nquit\n.endc\n.end\n"
    ix::spit [file join $dir deck.spice] $t
    ix::spit [file join $dir .spiceinit] "set num_threads=1\n"
    set rc [catch {exec sh -c "cd [list $dir] && OMP_NUM_THREADS=1 ngspice -b deck.spice" 2>@1} log]
    ix::spit [file join $dir ngspice.log] $log
    set why [ix::log_problems $log $rc]
    if {[llength $why]} { ix::die "$name: [join $why {; }] (see $dir/ngspice.log)" }
    # dict run -> instance (x<n>) -> delvto as printed
    set d [dict create]; set r -1; set names {}
    foreach line [split $log \n] {
        if {[regexp {^@@run (\d+)} $line -> r]} continue
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "device"} {
            set names [lmap x [lrange $f 1 end] { expr {[regexp {^m\.xdut\.([^.]+)\.} $x -> i] ? $i : "?"} }]
        } elseif {[lindex $f 0] eq "delvto" && $r >= 0} {
            foreach n $names v [lrange $f 1 end] { dict set d $r $n $v }
        }
    }
    return $d
}
proc vals {d r units} { lmap u $units { expr {[dict exists $d $r $u] ? [dict get $d $r $u] : "missing"} } }
proc spread_ok {v sig} {
    set n [llength $v]
    if {"missing" in $v} { return [list 0 "values missing"] }
    set s [mcstat::std $v]; set m [mcstat::mean $v]
    # 99.9 % interval of a sample std of n normal values
    set lo [expr {$sig * sqrt([mcstat::chi2q [expr {$n - 1}] -3.290527] / ($n - 1))}]
    set hi [expr {$sig * sqrt([mcstat::chi2q [expr {$n - 1}] 3.290527] / ($n - 1))}]
    set distinct [llength [lsort -unique $v]]
    set ok [expr {$distinct == $n && $s >= $lo && $s <= $hi && abs($m) <= 4 * $sig / sqrt($n)}]
    return [list $ok [format "%d distinct of %d, sd %.3f mV (kit %.3f mV, 99.9 %% %.3f..%.3f), mean %.3f mV" \
        $distinct $n [expr {$s * 1e3}] [expr {$sig * 1e3}] [expr {$lo * 1e3}] [expr {$hi * 1e3}] [expr {$m * 1e3}]]]
}

set pool {0 1 2 3}
set a [draws mm tt_mm $pool]
set b [draws again tt_mm {1}]
set c [draws nomm tt {0}]
set v0 [vals $a 0 $units]; set v1 [vals $a 1 $units]
lassign [spread_ok [concat {*}[lmap r $pool {vals $a $r $units}]] $sig] ok why
check per_device $ok "tt_mm runs [join $pool ,] pooled: $why"
set same 0; foreach x $v0 y $v1 { if {$x eq $y} { incr same } }
proc corr {x y} {
    set mx [mcstat::mean $x]; set my [mcstat::mean $y]
    set c [mcstat::mean [lmap a $x b $y {expr {($a - $mx) * ($b - $my)}}]]
    return [expr {$c * [llength $x] / ([llength $x] - 1.0) / ([mcstat::std $x] * [mcstat::std $y])}]
}
set r01 [expr {"missing" in [concat $v0 $v1] ? 1 : [corr $v0 $v1]}]
check per_run [expr {$same == 0 && "missing" ni $v1 && abs($r01) < 0.6}] \
    "run 0 -> run 1: $same of $nu devices kept their draw; correlation [format %.2f $r01]"
set vb [vals $b 1 $units]
check same_seed [expr {$vb eq $v1 && "missing" ni $vb}] "run 1 alone in a fresh process equals run 1 after run 0 ([expr {$vb eq $v1 ? "identical" : "differs"}])"
set all [dict size [dict get $a 0]]; set nz 0
dict for {k v} [dict get $a 0] { if {$v != 0} { incr nz } }
check all_devices [expr {$all > 0 && $nz == $all}] "$nz of $all MOS devices of the extracted view carry a nonzero draw at tt_mm"
lassign [spread_ok [vals $c 0 $units] $sig] okc whyc
check control [expr {!$okc}] "corner tt (no mismatch): the spread check fails as it must: $whyc"
# 5./6. how the stream is shared out, on three-device netlists
set um [dict get $B unit_model]; set uwl "w=[dict get $B unit_w] l=[dict get $B unit_l]"
proc tiny {name lines} {
    set t "* stream order probe\n.lib [ix::models] tt_mm\n[join $lines \n]\nvg g 0 -1\nvd d 0 -1\n"
    append t ".control\nsetseed 5\nreset\nop\nshow m : delvto\nquit\n.endc\n.end\n"
    set d [show_delvto [spice $name $t]]
    # instance name -> value
    set out [dict create]
    dict for {k v} $d { regexp {^m\.(x\w+)\.} $k -> i; dict set out $i $v }
    return $out
}
set fw [tiny order_abc [list "XA d g 0 0 $um $uwl" "XB d g 0 0 $um $uwl" "XC d g 0 0 $um $uwl"]]
set bw [tiny order_cba [list "XC d g 0 0 $um $uwl" "XB d g 0 0 $um $uwl" "XA d g 0 0 $um $uwl"]]
check stream_position [expr {[dict get $fw xa] eq [dict get $bw xc] && [dict get $fw xc] eq [dict get $bw xa] && [dict get $fw xa] ne [dict get $fw xc]}] \
    "lines A B C give A [dict get $fw xa], C [dict get $fw xc]; reversed C B A give C [dict get $bw xc], A [dict get $bw xa]: the draw goes with the position"
set other sky130_fd_pr__nfet_01v8
set mw [tiny order_mixed [list "XA d g 0 0 $um $uwl" "XN d g 0 0 $other w=0.5 l=0.15" "XB d g 0 0 $um $uwl"]]
check stream_model [expr {[dict get $mw xa] eq [dict get $fw xa] && [dict get $mw xb] ne [dict get $fw xb]}] \
    "with $other between A and B, A keeps [dict get $mw xa] and B draws [dict get $mw xb] instead of [dict get $fw xb]"
# 7. the study variants keep the stream (schematic, seed 1, run 0)
source [file join $ix::root flow mc mc_variant.tcl]
set vd [file join $work variant]
set dev [dict create full [block::path $B sch] \
    ref [mcvar::write [file join $vd ref] $B [list [dict get $B ref_dev]]] \
    unit [mcvar::write [file join $vd unit] $B {XU0_0}]]
set got [dict create]
dict for {tag n} $dev {
    set t "* stream: $tag\n.lib [mcmodels::write [file join $work models_sch] tt_mm [list [block::path $B sch]]] tt_mm\n.temp 27\n.include $n\n[mcdeck::bench $B [dict get $B subckt]]"
    append t ".control\nsetseed [mcdeck::run_seed 1 0]\nreset\nop\nshow m : delvto\nquit\n.endc\n.end\n"
    dict set got $tag [show_delvto [spice variant_$tag $t]]
}
set rn "m.xdut.[string tolower [dict get $B ref_dev]].msky130_"
set un "m.xdut.xu0_0.[string tolower [dict get $B unit_dev]].msk"
set ok [expr {[dict exists $got full $rn] && [dict exists $got ref $rn] && [dict exists $got full $un] && [dict exists $got unit $un]}]
if {$ok} {
    set ok [expr {[dict get $got full $rn] eq [dict get $got ref $rn] && [dict get $got full $un] eq [dict get $got unit $un]}]
    set why "reference [dict get $got full $rn] (full) / [dict get $got ref $rn] (study); XU0_0 source [dict get $got full $un] / [dict get $got unit $un]"
} else { set why "device names not found in the show output" }
check study_stream $ok $why

# the lines for blocks/<block>/mismatch.md (flow/mc/mismatch_doc.tcl -drawtest)
ix::spit [file join $work summary.txt] "[join $summary \n]\n"
puts [expr {$fails ? "FAIL test_mc_draws: $fails check(s)" : "PASS test_mc_draws"}]
exit [expr {$fails ? 1 : 0}]
