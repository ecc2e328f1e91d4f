# tests/test_dynamic.tcl -- flow/char/dynamic.tcl on synthetic waveforms with
# known answers: a single-pole sequence (delay, tau known) with a planted
# glitch of known area on one carry step, the fit, the impulse of every
# measured step, the skew search, and the SNDR loss of the ideal record (0)
# and of a record with a planted error of known power.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow char metrics.tcl]
set bad 0
proc near {name got want tol} {
    if {$got eq {} || abs($got - $want) > $tol} { puts "FAIL $name: got '$got', want $want +- $tol"; set ::bad 1 }
}
set T $stim::T
set td 150e-12; set tau 2e-9; set R 2000.0; set I 10e-6
# a short event list: the full-scale steps for the fit, then the carry
# steps at skew 0 (the last carry step's rise gets the planted glitch)
proc stim::events {} {
    set ev {}
    foreach c [list 0 0 [stim::fullscale] 0 1] { lappend ev [list $c 0 {}] }
    lappend ev {*}[stim::glitch_events {0}]
    return $ev
}
set ev [stim::events]
# planted: on the step 15 -> 16 a square current pulse of 20 units x 10 uA
# for 100 ps into OUTP (and out of OUTN) at 0.5 ns: area 20 x 10 uA x 100 ps
# x 2 kOhm = 40 pV.s on OUTP, -40 on OUTN, 80 differential
set gi -1
for {set i 1} {$i < [llength $ev]} {incr i} {
    if {[lindex $ev $i 2] eq {0 15 16}} { set gi $i }
}
set t {}; set p {}; set n {}
set h 5e-12
set np [expr {int([llength $ev] * $T / $h)}]
set vp 0.0; set vn [expr {[stim::fullscale] * $I * $R}]
for {set k 0} {$k <= $np} {incr k} {
    set tt [expr {$k * $h}]
    set i [expr {min(int($tt / $T), [llength $ev] - 1)}]
    set tin [expr {$tt - $i * $T}]
    set c [lindex $ev $i 0]
    set cp [expr {$tin < $td && $i > 0 ? [lindex $ev [expr {$i - 1}] 0] : $c}]
    set ip [expr {$cp * $I}]; set in [expr {([stim::fullscale] - $cp) * $I}]
    if {$i == $gi && $tin >= 0.5e-9 && $tin < 0.6e-9} {
        set ip [expr {$ip + 20 * $I}]; set in [expr {$in - 20 * $I}]
    }
    # exact single pole for a constant input over one step
    set a [expr {exp(-$h / $tau)}]
    set vp [expr {$ip * $R + ($vp - $ip * $R) * $a}]
    set vn [expr {$in * $R + ($vn - $in * $R) * $a}]
    lappend t $tt; lappend p $vp; lappend n $vn
}
set outs [dyn::outputs $p $n]
set fits [dyn::fit $t $outs $ev]
foreach o {OUTP OUTN diff} {
    lassign [dict get $fits $o] ftd ftau
    near "fit td $o (ps)" [expr {$ftd * 1e12}] [expr {$td * 1e12 + 2.5}] 3.0
    near "fit tau $o (ns)" [expr {$ftau * 1e9}] 2.0 0.01
}
set g [dyn::glitches $t $outs $ev $fits {}]
near "planted glitch OUTP 15->16" [dict get $g glitch_p_15to16_s0] 40.0 0.5
near "planted glitch OUTN 15->16" [dict get $g glitch_n_15to16_s0] -40.0 0.5
near "planted glitch diff 15->16" [dict get $g glitch_diff_15to16_s0] 80.0 1.0
foreach k {glitch_diff_16to15_s0 glitch_diff_7to8_s0 glitch_diff_24to23_s0} {
    near "clean step $k" [dict get $g $k] 0.0 0.5
}
near "worst diff" [lindex [dyn::worst $g diff {0} {}] 0] 80.0 1.0
if {[lindex [dyn::worst $g diff {0} {}] 1] ne "15to16"} { puts "FAIL worst step named [lindex [dyn::worst $g diff {0} {}] 1], want 15to16"; set bad 1 }
# skew search
set r [dyn::max_skew {-100 70 -50 45 -25 30 0 10 25 30 50 50 100 80} 40]
if {$r ne {38 42}} { puts "FAIL max_skew: got '$r', want '38 42'"; set bad 1 }
if {[dyn::max_skew {0 50 25 20} 40] ne {none none}} { puts "FAIL max_skew at zero skew over the limit"; set bad 1 }
if {[lindex [dyn::max_skew {-25 5 0 1 25 5} 40] 0] ne ">=25"} { puts "FAIL max_skew whole side passes"; set bad 1 }
# skew tolerance: every step 10 pV.s at 0, slope 0.6 pV.s/ps late and
# -0.6 early on the rising steps (sign flipped on the falling ones); one
# step at 20 pV.s and 0.8 pV.s/ps late: reaches 40 at 25 ps
set d [dict create]
foreach st [stim::carry_steps] {
    lassign $st lo hi
    foreach {f t sg} [list $lo $hi 1 $hi $lo -1] {
        foreach s $stim::skews_spec {
            dict set d [dyn::gname diff $f $t $s] [expr {10.0 + $sg * 0.6 * $s}]
        }
    }
}
near "skew tolerance, all steps alike" [dyn::skew_tolerance $d {}] [expr {30.0 / 0.6}] 1e-6
lassign [lindex [stim::carry_steps] 1] lo hi
foreach s $stim::skews_spec { dict set d [dyn::gname diff $lo $hi $s] [expr {20.0 + 0.8 * $s}] }
near "skew tolerance, one worse step" [dyn::skew_tolerance $d {}] 25.0 1e-6
dict set d [dyn::gname diff $lo $hi 0] 45.0
near "skew tolerance, over the limit at zero skew" [dyn::skew_tolerance $d {}] 0.0 1e-9
# SNDR loss: the ideal record against itself is 0 dB; a planted error of
# 0.25 LSB rms (alternating +-0.25) costs 10 log(1 + 0.0625 / P_q)
set codes [stim::sine_codes]
set xi [lmap c $codes {expr {$c - [stim::fullscale] / 2.0}}]
set r [dyn::compare [lmap x $xi {expr {0.04 * $x}}] $xi [expr {$stim::N / 2}]]
near "ideal record: loss" [dict get $r loss] 0.0 1e-9
near "ideal record: SNDR" [dict get $r sndr] 31.37 0.01
set k 0
set xe [lmap x $xi {expr {$x + (([incr k] % 2) ? 0.25 : -0.25)}}]
set r [dyn::compare $xe $xi [expr {$stim::N / 2}]]
# P_q: the ideal record's power outside DC and the signal bin
# (mean square over the record; bins 1..31 count twice, bin 32 once)
set Xi [dyn::dft $xi 32]; set pq 0.0
for {set b 1} {$b <= 32} {incr b} {
    if {$b != $stim::M} { set pq [expr {$pq + ($b == 32 ? 1 : 2) * [dyn::p2 [lindex $Xi $b]]}] }
}
near "planted 0.25 LSB error: loss (dB)" [dict get $r loss] [expr {10 * log10(1 + 0.0625 / $pq)}] 0.01
if {$bad} { exit 1 }
puts "PASS dynamic: single-pole fit, planted glitch on one carry step (SE and differential), skew search and skew tolerance, SNDR loss of the ideal and of a planted error"
