# blocks/ixsteer6/hand/segmentation.tcl -- the hand numbers of
# docs/ixsteer6_hand_analysis.md that are formulas, not simulations: the
# segmentation trade (DNL sigma at every segment boundary, expected worst of
# a 30-run Monte Carlo, major-carry glitch estimate, decoder and flip-flop
# count, clock charge, digital area), the ideal SNDR of a 6-bit 64-point
# record, settling, Rout-caused INL and the supply current budget.
# Device numbers are read from the logs of
# blocks/ixsteer6/hand/device_params.tcl (build/ixsteer6/hand/): run that
# first. A missing number is a FAIL (exit 1), never a default.
#   usage: tclsh blocks/ixsteer6/hand/segmentation.tcl
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root flow common.tcl]
source [file join $root flow mc_stats.tcl]
source [file join [file dirname [info script]] ix6lib.tcl]
set hand [file join $root build ixsteer6 hand]
proc die {msg} { puts "FAIL segmentation: $msg"; exit 1 }

# ---- device numbers from the study logs ----------------------------------
proc atvals {study run} {
    global hand
    set p [file join $hand $study $run ngspice.log]
    if {![file exists $p]} { die "no $p (run blocks/ixsteer6/hand/device_params.tcl first)" }
    set d [dict create]
    foreach line [split [ix::slurp $p] \n] {
        if {[regexp {^@@ (\S+) (\S+)} $line -> k v] && [string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}
proc need {d k what} { if {![dict exists $d $k]} { die "$what: no value '$k'" }; return [dict get $d $k] }

# unit sigma: study 2. Two estimates of the same quantity from one run:
# the drawn 7.5/5 copy (column 1 of the @@mc lines) and the lone 7.5/5
# diode's sigma(|Vgs|) x gm/Id (column 3); each is known to +-10 % (200
# draws), so the larger one is used.
set p [file join $hand s2 mm ngspice.log]
if {![file exists $p]} { die "no $p (run device_params.tcl 2)" }
set a {}; set dv {}
foreach line [split [ix::slurp $p] \n] { if {[regexp {^@@mc (\S+) \S+ (\S+)} $line -> x y]} { lappend a $x; lappend dv $y } }
if {[llength $a] < 100} { die "study 2: only [llength $a] draws" }
set gi7 [need [atvals s2 mm] gi7 "study 2"]
set su_copy [expr {[mcstat::std $a] / [mcstat::mean $a]}]
set su_diode [expr {[mcstat::std $dv] * $gi7}]
set su [expr {max($su_copy, $su_diode)}]
# flip-flop: clock charge and line-toggle charge, clock-to-Q rise/fall (tt 27, 1.8 V)
set ff [atvals s5 dff_tt_27_1.8]
set qclk [need $ff qclk "study 5"]; set qtog [need $ff qtog "study 5"]
set tcq_r [need $ff ar "study 5"]; set tcq_f [need $ff af "study 5"]
set skew_unpadded [expr {max(abs([need $ff ar s5] - [need $ff br s5]), abs([need $ff af s5] - [need $ff bf s5]))}]
# worst-case clock charge over the corners run
set qclk_max 0; set qtog_max 0
foreach c {tt_27 ss_125 ff_-40} {
    foreach v {1.62 1.8} {
        set x [atvals s5 dff_${c}_$v]
        set qclk_max [expr {max($qclk_max, [need $x qclk s5])}]
        set qtog_max [expr {max($qtog_max, [need $x qtog s5])}]
    }
}
set leak [need [atvals s5 leak_ff_125] leak63 "study 5"]
# switch Cgd (on/off) at tt 27
set cgd_on [need [atvals s4 cap_tt_27_on] cgd s4]; set cgd_off [need [atvals s4 cap_tt_27_off] cgd s4]
# unit output resistance and current: study 3
set ru_min 1e99; set ru_where ""; set iu_max 0; set iu_tt 0
foreach ct {{tt 27} {ss -40} {sf -40} {fs -40} {ss 125} {ff -40} {ff 125} {fs 125}} {
    lassign $ct c t
    foreach v {1.62 1.8 1.98} {
        set x [atvals s3 unit_${c}_${t}_$v]
        set ru [need $x ru s3]
        if {$ru < $ru_min} { set ru_min $ru; set ru_where "$c $t C, $v V" }
        set iu_max [expr {max($iu_max, [need $x iu0 s3])}]
        if {$c eq "tt" && $v == 1.8} { set iu_tt [need $x iu0 s3]; set ru_tt $ru }
    }
}

puts "device numbers: sigma_u = [format %.3f [expr {100 * $su}]] % (study 2, [llength $a] draws: copy [format %.3f [expr {100 * $su_copy}]] %, diode [format %.3f [expr {100 * $su_diode}]] %);\
 Q_clk [format %.1f [expr {$qclk * 1e15}]] fC, Q_toggle [format %.1f [expr {$qtog * 1e15}]] fC (tt 27, 1.8 V);\
 clock-to-Q rise/fall [format %.0f [expr {$tcq_r * 1e12}]]/[format %.0f [expr {$tcq_f * 1e12}]] ps;\
 switch Cgd on/off [format %.3f [expr {$cgd_on * 1e15}]]/[format %.3f [expr {$cgd_off * 1e15}]] fF;\
 R_u min [format %.1f [expr {$ru_min / 1e6}]] MOhm ($ru_where), tt 27 [format %.1f [expr {$ru_tt / 1e6}]] MOhm"

# ---- 1 segmentation ------------------------------------------------------
# unit model: 63 units, unit i carries I (1 + e_i), e_i ~ N(0, s). A split
# b+u: binary elements 1, 2, .., 2^(b-1) units; 2^u - 1 unary elements of
# 2^b units. Endpoint fit (LSB = (I63 - I0)/63). DNL at step k -> k+1:
# the units switched on (set A) minus the ones switched off (B):
#   DNL = sum_A e - sum_B e - mean(e),  |A| - |B| = 1
#   var = s^2 [ |A| (1 - 1/63)^2 + |B| (1 + 1/63)^2 + (63 - |A| - |B|) / 63^2 ]
# INL(k) = sum_on e - k mean(e): var = s^2 k (63 - k) / 63 for ANY split.
proc split_units {b u} {
    # per code: list of element indices on; element sizes
    set sizes {}
    for {set k 0} {$k < $b} {incr k} { lappend sizes [expr {1 << $k}] }
    for {set k 1} {$k < (1 << $u)} {incr k} { lappend sizes [expr {1 << $b}] }
    return $sizes
}
proc elements_on {b u code} {
    set on {}
    for {set k 0} {$k < $b} {incr k} { if {($code >> $k) & 1} { lappend on $k } }
    set c [expr {$code >> $b}]
    for {set k 1} {$k <= $c} {incr k} { lappend on [expr {$b + $k - 1}] }
    return $on
}
proc units_of {sizes on} { set n 0; foreach e $on { incr n [lindex $sizes $e] }; return $n }
# |A|, |B| in units at step code -> code+1
proc step_ab {b u code} {
    set sizes [split_units $b $u]
    set o1 [elements_on $b $u $code]; set o2 [elements_on $b $u [expr {$code + 1}]]
    set A 0; set B 0
    foreach e $o2 { if {$e ni $o1} { incr A [lindex $sizes $e] } }
    foreach e $o1 { if {$e ni $o2} { incr B [lindex $sizes $e] } }
    return [list $A $B]
}
proc dnl_sigma {s A B} {
    set N 63.0
    return [expr {$s * sqrt($A * (1 - 1/$N) ** 2 + $B * (1 + 1/$N) ** 2 + ($N - $A - $B) / ($N * $N))}]
}
proc gauss {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2 * acos(-1) * rand())}]
}
# expected worst |DNL| and |INL| over R runs (model Monte Carlo, T trials)
proc expected_worst {b u s R {T 200} {seed 12345}} {
    expr {srand($seed)}
    set sizes [split_units $b $u]
    set wd 0.0; set wi 0.0
    for {set t 0} {$t < $T} {incr t} {
        set md 0.0; set mi 0.0
        for {set r 0} {$r < $R} {incr r} {
            # element currents in LSB (sum of its units' 1 + e)
            set el {}
            foreach n $sizes { set x 0.0; for {set i 0} {$i < $n} {incr i} { set x [expr {$x + 1 + $s * [gauss]}] }; lappend el $x }
            set I {}
            for {set c 0} {$c < 64} {incr c} { set x 0.0; foreach e [elements_on $b $u $c] { set x [expr {$x + [lindex $el $e]}] }; lappend I $x }
            set lsb [expr {[lindex $I 63] / 63.0}]
            for {set c 1} {$c < 64} {incr c} {
                set md [expr {max($md, abs(([lindex $I $c] - [lindex $I [expr {$c - 1}]]) / $lsb - 1))}]
                set mi [expr {max($mi, abs([lindex $I $c] / $lsb - $c))}]
            }
        }
        set wd [expr {$wd + $md}]; set wi [expr {$wi + $mi}]
    }
    return [list [expr {$wd / $T}] [expr {$wi / $T}]]
}
# decoder: one gate per thermometer output from the complement rails (as
# drawn for 3+3), plus one input inverter per pin and one pass inverter per
# binary bit; largest gate fan-in = u (u = 4: NAND4/NOR4 with 4 pfets in
# series, or a second logic level: then 2 gates per output)
proc decoder_gates {b u} {
    if {$u == 0} { return [list [expr {2 * $b}] 1] }
    return [list [expr {6 + $b + (1 << $u) - 1}] $u]
}
puts "\n1 segmentation, 63 units of sigma_u = [format %.3f [expr {100 * $su}]] %; endpoint fit; 30-run expectation from a model MC (200 trials, seed 12345)"
puts [format "%-6s %5s %6s %12s %10s %9s %9s %9s %9s %6s %6s %8s" split lines flops "units sw@32" "worst step" sDNL_max sINL_max "E30 DNL" "E30 INL" gates fanin "Qclk/cyc"]
set sinl [expr {$su * sqrt(31 * 32 / 63.0)}]
foreach {b u} {6 0 4 2 3 3 2 4 0 6} {
    set worst 0; set at 0; set bnd {}
    for {set c 0} {$c < 63} {incr c} {
        lassign [step_ab $b $u $c] A B
        set sd [dnl_sigma $su $A $B]
        if {$sd > $worst + 1e-12} { set worst $sd; set at "[expr {$c}]->[expr {$c + 1}]" }
    }
    lassign [step_ab $b $u 31] A B
    lassign [expected_worst $b $u $su 30] ed ei
    lassign [decoder_gates $b $u] g fi
    set lines [expr {$b + (1 << $u) - 1}]
    puts [format "%-6s %5d %6d %12s %10s %9.4f %9.4f %9.4f %9.4f %6d %6d %7.0ffC" "$b+$u" $lines $lines "$B off/$A on" $at \
        $worst $sinl $ed $ei $g $fi [expr {$lines * $qclk * 1e15}]]
}

# ---- 2 major-carry glitch estimate ------------------------------------------
# Differential error current while the switched groups disagree: the units
# switched off (B) and on (A) change their current at instants that differ
# by delta, so for delta the output carries ~B x I_u too much (or too
# little): impulse ~ R_L x B x I_u x delta on each output, 2x differential.
# With flip-flops every line moves one clock-to-Q after the edge; delta is
# the rise/fall asymmetry of clock-to-Q plus the unit driver's on/off
# asymmetry (one inverter), estimated as |tcq_r - tcq_f| + 20 ps.
# Feedthrough: each toggling unit moves its two switch gates by VDD in
# opposite directions; net over A and B it is that of ONE unit (|A| - |B|
# = 1): 2 x (Cgd_on + Cgd_off)/2 x VDD x R_L.
set RL 2000.0; set Iu 5e-6
set delta [expr {abs($tcq_r - $tcq_f) + 20e-12}]
set qft [expr {($cgd_on + $cgd_off) * 1.8}]
puts "\n2 major-carry differential glitch estimate: delta = [format %.0f [expr {$delta * 1e12}]] ps, feedthrough per unit [format %.2f [expr {$qft * 1e15}]] fC"
foreach {b u} {6 0 4 2 3 3 2 4} {
    lassign [step_ab $b $u 31] A B
    set gs [expr {2 * $RL * $B * $Iu * $delta}]
    set gf [expr {2 * $RL * $qft}]
    puts [format "%-5s B = %2d units off, A = %2d on: skew part %5.2f pV.s + feedthrough %4.2f pV.s = %5.2f pV.s" "$b+$u" $B $A \
        [expr {$gs * 1e12}] [expr {$gf * 1e12}] [expr {($gs + $gf) * 1e12}]]
}
puts [format "without the load pads the binary lines would lead by up to %.0f ps: 3+3 skew part %.2f pV.s more" \
    [expr {$skew_unpadded * 1e12}] [expr {2 * $RL * 7 * $Iu * $skew_unpadded * 1e12}]]

# ---- 3 ideal SNDR of the 6-bit 64-point record --------------------------------
puts "\n3 ideal record SNDR / SFDR (dB), codes round(h + h sin(2 pi M n / 64)), h = full/2"
foreach M {1 3 5 7 11} {
    lassign [ix6::sndr [ix6::sine_codes 63 64 $M] $M] s6 f6
    lassign [ix6::sndr [ix6::sine_codes 31 64 $M] $M] s5 f5
    puts [format "M = %2d: 6 bit (0..63) %.2f / %.2f   5 bit (0..31) %.2f / %.2f" $M $s6 $f6 $s5 $f5]
}
set rec [ix6::sine_codes 63 64 3]
set e2 0.0
set err {}
for {set n 0} {$n < 64} {incr n} { lappend err [expr {[lindex $rec $n] - (31.5 + 31.5 * sin(2 * acos(-1) * 3 * $n / 64))}] }
set me [expr {[tcl::mathop::+ {*}$err] / 64.0}]
foreach x $err { set e2 [expr {$e2 + ($x - $me) ** 2}] }
puts [format "textbook 6.02 x 6 + 1.76 = %.2f dB; amplitude 31.5 of 32: %.2f dB; record rounding error %.4f LSB rms (1/sqrt 12 = %.4f): %.2f dB" \
    [expr {6.02 * 6 + 1.76}] [expr {20 * log10(31.5 / 32)}] [expr {sqrt($e2 / 64)}] [expr {1 / sqrt(12)}] [expr {-20 * log10(sqrt($e2 / 64) * sqrt(12))}]]

# ---- 4 settling, Rout INL -------------------------------------------------------
set tau [expr {2000 * 1e-12}]
set tsa [expr {$tau * log(63 / 0.5)}]
puts "\n4 settling of a 0 -> 63 step to +-0.5 LSB: tau ln(126) = [format %.2f [expr {$tsa * 1e9}]] ns (tau 2 ns)\
 + clock-to-Q [format %.2f [expr {$tcq_r * 1e9}]] ns + clock buffer/driver ~0.15 ns -> [format %.2f [expr {($tsa + $tcq_r + 0.15e-9) * 1e9}]] ns;\
 budget 15 ns allows tau [format %.2f [expr {(15e-9 - $tcq_r - 0.15e-9) / log(126) * 1e9}]] ns, C_par <= [format %.2f [expr {(15e-9 - $tcq_r - 0.15e-9) / log(126) / 2000 * 1e12 - 1}]] pF"
foreach {ru where} [list $ru_tt "tt 27 C, 1.8 V" $ru_min $ru_where] {
    puts [format "Rout INL bow 63^2 R_L / (4 R_u) with R_u = %.1f MOhm (%s): %.3f LSB" [expr {$ru / 1e6}] $where [expr {63 * 63 * 2000 / (4 * $ru)}]]
}

# ---- 5 supply current ------------------------------------------------------------
# line toggles of the SNDR record (decoded lines, per update)
set tog 0; set prev [ix6::lines_of [lindex $rec end]]
foreach c $rec { set l [ix6::lines_of $c]; foreach x $l y $prev { if {$x != $y} { incr tog } }; set prev $l }
set tpu [expr {$tog / 64.0}]
set f 50e6
set ia [expr {10e-6 + 63 * $iu_tt * 1e-6}]
set iclk [expr {10 * $qclk * $f}]
set idat [expr {$tpu * $qtog * $f}]
set iwc [expr {10 * $qtog_max * $f + 10 * $qclk_max * $f}]
puts "\n5 supply current: analog IREF + 63 I_u = [format %.1f [expr {$ia * 1e6}]] uA (tt 27; I_u up to [format %.3f $iu_max] uA over corners);\
 clock 10 x Q_clk x 50 MHz = [format %.1f [expr {$iclk * 1e6}]] uA; sine record [format %.2f $tpu] line toggles/update x Q_toggle x 50 MHz = [format %.1f [expr {$idat * 1e6}]] uA;\
 total [format %.1f [expr {($ia + $iclk + $idat) * 1e6}]] uA. Worst: every line every cycle at the worst corner [format %.1f [expr {$iwc * 1e6}]] uA,\
 digital leakage ff 125 C 1.98 V [format %.1f [expr {$leak * 1e6}]] uA, analog at I_u max [format %.1f [expr {(10e-6 + 63 * $iu_max * 1e-6) * 1e6}]] uA -> [format %.1f [expr {(10e-6 * 1.0 + 63 * $iu_max * 1e-6 + $iwc + $leak) * 1e6}]] uA"
puts "PASS segmentation: all device numbers present"
