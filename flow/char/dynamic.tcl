# flow/char/dynamic.tcl -- dynamic figures of merit of the transient bench
# (issue M6 items 1-3; limits and definitions: docs/hand_analysis.md
# section 13). Sourced by flow/char/metrics.tcl; nothing here runs a simulator.
#
#   glitch impulse  G = integral (v(t) - v_ideal(t)) dt over the update
#                   period, v_ideal the single-pole response to the code
#                   step: v_ideal = v0 + (v1 - v0)(1 - exp(-(t - t0 - td)/tau))
#                   for t > t0 + td. td and tau are fitted per run (view,
#                   corner, supply) and per output on the two full-scale
#                   steps of the same waveform (dyn::fit). Over a settled
#                   period G depends on td + tau only: G = dV (td + tau) -
#                   integral (v1 - v) dt, so the fit's sum is what matters.
#   SNDR loss       the record sampled at mid-period against the ideal
#                   rounded record passed through the same single pole:
#                   loss = 10 log10(1 + P_err / P_q), P_err the power of the
#                   DAC's own error (measured minus ideal, gain removed),
#                   P_q the ideal record's noise + distortion.
#   CT SNDR         the held differential output over the Nyquist band
#                   (bins 1..N/2 of the record), no sampling at all.
#   skew tolerance  the largest carry-bit skew at which the differential
#                   impulse stays within the glitch row's limit.
# Everything is derived from stim::bits, stim::carry_steps and the event
# list of flow/char/stimulus.tcl: no code, bit count or step is written here.
namespace eval dyn {
    # supplies of the transient bench: vsup, metric suffix, waveform file.
    # Every figure carries the suffix; the row (no suffix) is the worst of
    # the three supplies
    variable supplies {1.8 _1v8 tr_wave.txt 1.62 _1v62 tr_wave_1v62.txt 1.98 _1v98 tr_wave_1v98.txt}
    # window margin before the first data edge of a step (s)
    variable margin 20e-12
    # tail of a full-scale step used for the tau fit: remaining fraction
    variable fit_hi 0.2
    variable fit_lo 0.005
    # points per update period of the resampled continuous-time record
    variable K 32
}

# ---- small helpers -----------------------------------------------------------
# index range of t inside [a, b] (t ascending): {first last}
proc dyn::span {t a b} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] < $a} { set lo $mid } else { set hi $mid }
    }
    set i0 $hi
    set i1 $i0
    while {$i1 + 1 < [llength $t] && [lindex $t [expr {$i1 + 1}]] <= $b} { incr i1 }
    return [list $i0 $i1]
}

# trapezoid integral of y over [a, b] (interpolated ends)
proc dyn::integral {t y a b} {
    lassign [dyn::span $t $a $b] i0 i1
    set tp $a; set yp [metrics::interp $t $y $a]; set s 0.0
    for {set i $i0} {$i <= $i1} {incr i} {
        set tt [lindex $t $i]; set yy [lindex $y $i]
        if {$tt <= $tp} continue
        set s [expr {$s + 0.5 * ($yy + $yp) * ($tt - $tp)}]
        set tp $tt; set yp $yy
    }
    set yb [metrics::interp $t $y $b]
    return [expr {$s + 0.5 * ($yb + $yp) * ($b - $tp)}]
}

# integral over [a, b] of the ideal single-pole step from v0 to v1 that
# starts at ta (exact)
proc dyn::ideal_integral {a b ta tau v0 v1} {
    set s [expr {$v0 * ($b - $a)}]
    set u0 [expr {max($a, $ta)}]
    if {$b <= $u0} { return $s }
    set x0 [expr {($u0 - $ta) / $tau}]; set x1 [expr {($b - $ta) / $tau}]
    return [expr {$s + ($v1 - $v0) * (($b - $u0) - $tau * (exp(-$x0) - exp(-$x1)))}]
}

# the three waveforms of a run: OUTP, OUTN, differential
proc dyn::outputs {p n} {
    return [list OUTP $p OUTN $n diff [lmap a $p b $n {expr {$a - $b}}]]
}

# integration window of event i of the sequence: from just before its first
# data edge to just before the first data edge of event i+1
proc dyn::window {ev i} {
    variable margin
    set T $stim::T
    set s0 [lindex $ev $i 1]; set s1 [expr {$i + 1 < [llength $ev] ? [lindex $ev [expr {$i + 1}] 1] : 0}]
    # a clocked block: the update is the clock edge, whatever the data skew
    if {[ix::b clock] ne ""} { set s0 0.0; set s1 0.0 }
    set a [expr {[stim::tu $i] + min(0.0, $s0) - $margin}]
    set b [expr {[stim::tu [expr {$i + 1}]] + min(0.0, $s1) - $margin}]
    return [list $a $b]
}

# ---- the single-pole fit -------------------------------------------------------
# fit td and tau on one settled step of y at event i: D = td + tau from the
# area (integral (v1 - y) dt / (v1 - v0) from the update instant), tau from a
# least-squares line through ln((v1 - y)/(v1 - v0)) on the tail between
# fit_hi and fit_lo of the step remaining. Returns {td tau} or {}.
proc dyn::fit_one {t y ev i} {
    variable fit_hi; variable fit_lo
    lassign [dyn::window $ev $i] a b
    set t0 [stim::tu $i]
    set v0 [metrics::interp $t $y $a]; set v1 [metrics::interp $t $y $b]
    set dv [expr {$v1 - $v0}]
    if {abs($dv) < 1e-6} { return {} }
    set D [expr {($v1 * ($b - $t0) - [dyn::integral $t $y $t0 $b]) / $dv}]
    lassign [dyn::span $t $t0 $b] i0 i1
    set n 0; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    for {set k $i0} {$k <= $i1} {incr k} {
        set r [expr {($v1 - [lindex $y $k]) / $dv}]
        if {$r > $fit_hi || $r < $fit_lo} continue
        set x [expr {[lindex $t $k] - $t0}]; set l [expr {log($r)}]
        incr n
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $l}]
        set sxx [expr {$sxx + $x * $x}]; set sxy [expr {$sxy + $x * $l}]
    }
    if {$n < 5} { return {} }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den <= 0} { return {} }
    set slope [expr {($n * $sxy - $sx * $sy) / $den}]
    if {$slope >= 0} { return {} }
    set tau [expr {-1.0 / $slope}]
    return [list [expr {$D - $tau}] $tau]
}

# per output: td and tau, the mean over the two full-scale steps of the
# settling part (0 -> FS and FS -> 0). Returns dict output -> {td tau}.
proc dyn::fit {t outs ev} {
    set fs [stim::fullscale]
    set idx {}
    for {set i 1} {$i < [llength $ev]} {incr i} {
        set a [lindex $ev [expr {$i - 1}] 0]; set c [lindex $ev $i 0]
        if {abs($c - $a) == $fs} { lappend idx $i }
        if {[llength $idx] == 2} break
    }
    set out [dict create]
    if {[llength $idx] != 2} { return $out }
    foreach {o y} $outs {
        set td 0.0; set tau 0.0; set ok 1
        foreach i $idx {
            set f [dyn::fit_one $t $y $ev $i]
            if {$f eq {}} { set ok 0; break }
            set td [expr {$td + [lindex $f 0] / 2.0}]; set tau [expr {$tau + [lindex $f 1] / 2.0}]
        }
        if {$ok} { dict set out $o [list $td $tau] }
    }
    return $out
}

# ---- glitch impulse ------------------------------------------------------------
# G (V.s) of event i on waveform y with the fitted {td tau}
proc dyn::impulse {t y ev i fit} {
    lassign $fit td tau
    lassign [dyn::window $ev $i] a b
    set t0 [stim::tu $i]
    set v0 [metrics::interp $t $y $a]; set v1 [metrics::interp $t $y $b]
    return [expr {[dyn::integral $t $y $a $b] - [dyn::ideal_integral $a $b [expr {$t0 + $td}] $tau $v0 $v1]}]
}

# metric name of one glitch figure: glitch_<out>_<lo>to<hi>_<skew>
#   skew: s0, late50 (carry bit 50 ps late), early50
proc dyn::skew_tag {s} {
    if {$s == 0} { return s0 }
    return [expr {$s > 0 ? "late[expr {abs($s)}]" : "early[expr {abs($s)}]"}]
}
proc dyn::gname {o from to s} {
    set oo [dict get {OUTP p OUTN n diff diff} $o]
    return "glitch_${oo}_${from}to${to}_[dyn::skew_tag $s]"
}

# every measured step of the waveform (those that lie inside it): dict
# name -> pV.s, plus the fit figures. tend: end of the simulated waveform.
proc dyn::glitches {t outs ev fits sfx} {
    set out [dict create]
    set tend [lindex $t end]
    for {set i 1} {$i < [llength $ev]} {incr i} {
        set tag [lindex $ev $i 2]
        if {$tag eq {}} continue
        lassign [dyn::window $ev $i] a b
        if {$b > $tend} continue
        lassign $tag s from to
        foreach {o y} $outs {
            if {![dict exists $fits $o]} continue
            set g [dyn::impulse $t $y $ev $i [dict get $fits $o]]
            dict set out [dyn::gname $o $from $to $s]$sfx [expr {$g * 1e12}]
        }
    }
    return $out
}

# worst |G| over the carry steps (both directions) and the given skews:
# {value step skew}, step as "15to16"; {} if any step is missing
proc dyn::worst {d o skews sfx} {
    set w {}
    foreach st [stim::carry_steps] {
        lassign $st lo hi
        foreach s $skews {
            foreach {f t} [list $lo $hi $hi $lo] {
                set k [dyn::gname $o $f $t $s]$sfx
                if {![dict exists $d $k]} { return {} }
                set v [dict get $d $k]
                if {$w eq {} || abs($v) > abs([lindex $w 0])} { set w [list $v ${f}to$t $s] }
            }
        }
    }
    return $w
}

# the row's limit on |G_diff| (the block's spec table is the one place
# that holds it: blocks/<block>/spec.tcl through flow/spec.tcl)
proc dyn::glitch_limit {} {
    if {![info exists ::spec::rows]} { uplevel #0 [list source [ix::tool spec.tcl]] }
    foreach r $spec::rows { if {[dict get $r metric] eq "glitch_diff_pvs"} { return [dict get $r max] } }
    error "no glitch_diff_pvs row in blocks/$ix::block/spec.tcl"
}

# skew tolerance (ps): the largest carry-bit skew, late or early, at which
# every carry step's differential impulse stays within the limit. The
# impulse is linear in the skew (the carry group's current on the wrong
# output for s, section 13.3), so the impulses at 0 and at each spec skew
# give the line; the tolerance is where it reaches the limit, the smallest
# over steps and sides. 0 when a step is over the limit at zero skew.
proc dyn::skew_tolerance {d sfx} {
    set L [dyn::glitch_limit]
    set tol {}
    foreach st [stim::carry_steps] {
        lassign $st lo hi
        foreach {f t} [list $lo $hi $hi $lo] {
            set k0 [dyn::gname diff $f $t 0]$sfx
            if {![dict exists $d $k0]} { return {} }
            set g0 [dict get $d $k0]
            # over the limit with aligned bits: no skew is tolerated
            if {abs($g0) > $L} { set tol 0.0 }
            foreach s $stim::skews_spec {
                if {$s == 0 || [list $lo $hi] ni [stim::steps_at $s]} continue
                set k1 [dyn::gname diff $f $t $s]$sfx
                if {![dict exists $d $k1]} { return {} }
                set m [expr {([dict get $d $k1] - $g0) / abs(double($s))}]
                if {abs($g0) > $L} {
                    set x 0.0
                } elseif {abs($m) < 1e-9} {
                    set x 1e4
                } else {
                    set x [expr {(($m > 0 ? $L : -$L) - $g0) / $m}]
                }
                if {$tol eq {} || $x < $tol} { set tol $x }
            }
        }
    }
    return $tol
}

# ---- the ideal held record through the fitted pole -------------------------------
# ideal differential output (in LSB of the code scale, centred) of the record
# at times ts (relative to the record start): the rounded codes held for one
# period each, delayed by td and filtered by tau, in periodic steady state
proc dyn::ideal_record {codes td tau ts} {
    set T $stim::T; set N [llength $codes]
    set h [expr {[stim::fullscale] / 2.0}]
    # state at each update instant: run the periodic sequence three times
    set y [expr {[lindex $codes end] - $h}]
    set start {}
    for {set rep 0} {$rep < 3} {incr rep} {
        set start {}
        for {set n 0} {$n < $N} {incr n} {
            lappend start $y
            # input switches at n T + td from code[n-1] to code[n]
            set prev [expr {[lindex $codes [expr {($n - 1 + $N) % $N}]] - $h}]
            set cur [expr {[lindex $codes $n] - $h}]
            # over one period [nT, (n+1)T): tracks prev until nT + td, then cur
            set y [expr {$prev + ($y - $prev) * exp(-$td / $tau)}]
            set y [expr {$cur + ($y - $cur) * exp(-($T - $td) / $tau)}]
        }
    }
    set out {}
    foreach tt $ts {
        set n [expr {int(floor($tt / $T))}]
        if {$n >= $N} { set n [expr {$N - 1}] }
        set dt [expr {$tt - $n * $T}]
        set y0 [lindex $start $n]
        set prev [expr {[lindex $codes [expr {($n - 1 + $N) % $N}]] - $h}]
        set cur [expr {[lindex $codes $n] - $h}]
        if {$dt < $td} {
            lappend out [expr {$prev + ($y0 - $prev) * exp(-$dt / $tau)}]
        } else {
            set ya [expr {$prev + ($y0 - $prev) * exp(-$td / $tau)}]
            lappend out [expr {$cur + ($ya - $cur) * exp(-($dt - $td) / $tau)}]
        }
    }
    return $out
}

# complex DFT bins 0..kmax of a real sequence x (one record period):
# list of {re im}, normalised by the length
proc dyn::dft {x kmax} {
    set L [llength $x]; set pi [expr {acos(-1)}]
    set out {}
    for {set k 0} {$k <= $kmax} {incr k} {
        set re 0.0; set im 0.0; set m 0
        set w [expr {2 * $pi * $k / $L}]
        foreach v $x {
            set re [expr {$re + $v * cos($w * $m)}]
            set im [expr {$im - $v * sin($w * $m)}]
            incr m
        }
        lappend out [list [expr {$re / $L}] [expr {$im / $L}]]
    }
    return $out
}
proc dyn::p2 {c} { return [expr {[lindex $c 0] ** 2 + [lindex $c 1] ** 2}] }

# measured record x (V) against ideal xi (LSB) over bins 1..kmax, signal in
# bin M: the measured spectrum is scaled to the ideal's by the ratio of the
# signal bins' magnitudes (gain removed); the DAC's error is the difference
# in every other bin. Returns dict sndr sfdr sndr_ideal loss sder (dB).
proc dyn::compare {x xi kmax} {
    set M $stim::M
    set X [dyn::dft $x $kmax]; set Xi [dyn::dft $xi $kmax]
    set ps [dyn::p2 [lindex $X $M]]; set psi [dyn::p2 [lindex $Xi $M]]
    if {$ps <= 0 || $psi <= 0} { return {} }
    set g [expr {sqrt($ps / $psi)}]
    # power of a real sequence: bins 1..L/2-1 count twice (the mirrored
    # half), bin L/2 once; the signal bin M is one of the doubled ones
    set L [llength $x]
    set nd 0.0; set spur 0.0; set ndi 0.0; set pe 0.0
    for {set k 1} {$k <= $kmax} {incr k} {
        if {$k == $M} continue
        set w [expr {2 * $k == $L ? 0.5 : 1.0}]
        set a [lindex $X $k]; set b [lindex $Xi $k]
        set p [expr {$w * [dyn::p2 $a]}]
        set nd [expr {$nd + $p}]; set spur [expr {max($spur, $p)}]
        set ndi [expr {$ndi + $w * [dyn::p2 $b]}]
        set pe [expr {$pe + $w * (([lindex $a 0] / $g - [lindex $b 0]) ** 2 + ([lindex $a 1] / $g - [lindex $b 1]) ** 2)}]
    }
    if {$nd <= 0 || $ndi <= 0} { return {} }
    return [dict create sndr [expr {10 * log10($ps / $nd)}] sfdr [expr {10 * log10($ps / $spur)}] \
        sndr_ideal [expr {10 * log10($psi / $ndi)}] loss [expr {10 * log10(1 + $pe / $ndi)}] \
        sder [expr {$pe > 0 ? 10 * log10($psi / $pe) : 999.0}]]
}

# record figures of one waveform: mid-period samples and the continuous-time
# record, each against the ideal through the differential fit
proc dyn::record_figures {t d fit sfx} {
    variable K
    set T $stim::T; set N $stim::N
    set t0 [stim::tu [stim::record_start]]
    set codes [stim::sine_codes]
    lassign $fit td tau
    set out [dict create]
    # mid-period samples
    set tm {}; for {set i 0} {$i < $N} {incr i} { lappend tm [expr {($i + 0.5) * $T}] }
    set x [lmap tt $tm {metrics::interp $t $d [expr {$t0 + $tt}]}]
    set r [dyn::compare $x [dyn::ideal_record $codes $td $tau $tm] [expr {$N / 2}]]
    if {$r ne {}} {
        dict set out sndr_mid_db$sfx [dict get $r sndr]
        dict set out sndr_mid_loss_db$sfx [dict get $r loss]
        dict set out sder_mid_db$sfx [dict get $r sder]
    }
    # continuous time: K points per period (period-centred), Nyquist band
    set tc {}; for {set i 0} {$i < $N * $K} {incr i} { lappend tc [expr {($i + 0.5) * $T / $K}] }
    set x [lmap tt $tc {metrics::interp $t $d [expr {$t0 + $tt}]}]
    set r [dyn::compare $x [dyn::ideal_record $codes $td $tau $tc] [expr {$N / 2}]]
    if {$r ne {}} {
        dict set out sndr_ct_db$sfx [dict get $r sndr]
        dict set out sfdr_ct_db$sfx [dict get $r sfdr]
        dict set out sndr_ct_ideal_db$sfx [dict get $r sndr_ideal]
        dict set out sndr_ct_loss_db$sfx [dict get $r loss]
        dict set out sder_ct_db$sfx [dict get $r sder]
    }
    return $out
}

# ---- all dynamic figures of one run directory ------------------------------------
# per supply: fit, glitch figures at every step simulated, record figures;
# then the rows' worst values over the supplies
proc dyn::of_run {dir} {
    variable supplies
    set out [dict create]
    set ev [stim::events]
    set rows {}
    foreach {v sfx wf} $supplies {
        set path [file join $dir $wf]
        if {![file exists $path]} continue
        lassign [metrics::read_wave $path] t p n
        if {[llength $t] < 100} continue
        set outs [dyn::outputs $p $n]
        set fits [dyn::fit $t $outs $ev]
        if {[dict size $fits] != 3} continue
        dict for {o f} $fits {
            set oo [dict get {OUTP p OUTN n diff diff} $o]
            dict set out fit_td_ps_$oo$sfx [expr {[lindex $f 0] * 1e12}]
            dict set out fit_tau_ns_$oo$sfx [expr {[lindex $f 1] * 1e9}]
        }
        set g [dyn::glitches $t $outs $ev $fits $sfx]
        set out [dict merge $out $g]
        # the DAC's own glitch: the bits aligned at the pins (skew 0)
        set gd [dyn::worst $g diff {0} $sfx]
        set gp [dyn::worst $g OUTP {0} $sfx]
        set gn [dyn::worst $g OUTN {0} $sfx]
        set tol [dyn::skew_tolerance $g $sfx]
        if {$tol ne {}} { dict set out glitch_skew_ps$sfx $tol }
        if {$gd ne {} && $gp ne {} && $gn ne {}} {
            dict set out glitch_diff_pvs$sfx [lindex $gd 0]
            set gs [expr {abs([lindex $gp 0]) > abs([lindex $gn 0]) ? $gp : $gn}]
            dict set out glitch_se_pvs$sfx [lindex $gs 0]
            # where the row's worst value is (the fault table names the step)
            if {![info exists wd] || abs([lindex $gd 0]) > abs([lindex $wd 0])} { set wd $gd }
        }
        if {"record" in [metrics::run_parts $dir $v] && [lindex $t end] >= [stim::stop_time record] - 1e-12} {
            set out [dict merge $out [dyn::record_figures $t [lindex $outs 5] [dict get $fits diff] $sfx]]
        }
    }
    if {[info exists wd]} {
        dict set out glitch_worst_step [lindex $wd 1]
        dict set out glitch_worst_skew_ps [lindex $wd 2]
    }
    return [dyn::over_supplies $out $dir]
}
# rows over the supplies: the worst value (largest |glitch|, largest
# loss, lowest CT SNDR, shortest skew tolerance) over every supply whose
# run in dir covers the part the figure needs (glitch: all three; record:
# those the form gives it, stim::plan); missing if any of those is missing.
# out: the per-supply figures (<metric><suffix>); returns out with the rows
proc dyn::over_supplies {out dir} {
    variable supplies
    foreach {m how part} {glitch_diff_pvs absmax spec glitch_se_pvs absmax spec glitch_skew_ps min spec
                          sndr_mid_loss_db max record sndr_ct_db min record sfdr_ct_db min record sndr_ct_loss_db max record} {
        set vals {}; set need 0
        foreach {v sfx wf} $supplies {
            if {$part ni [metrics::run_parts $dir $v]} continue
            incr need
            if {[dict exists $out $m$sfx]} { lappend vals [dict get $out $m$sfx] }
        }
        if {!$need || [llength $vals] != $need} { continue }
        set w [lindex $vals 0]
        foreach x $vals {
            switch $how {
                absmax { if {abs($x) > abs($w)} { set w $x } }
                max { set w [expr {max($w, $x)}] }
                min { set w [expr {min($w, $x)}] }
            }
        }
        dict set out $m $w
    }
    return $out
}

# ---- the skew sweep, for the datasheet ------------------------------------------
# sorted sweep skews (ps), early (negative) to late
proc dyn::sweep_skews {} { return [lsort -integer -unique [stim::skews]] }

# largest carry-bit skew, late and early, at which a worst-case curve
# {skew_ps worst_pvs ...} stays within limit: walks out from 0 in each
# direction; the first failing point is interpolated linearly against the
# last passing one. Returns {late early}, each a number (ps), ">=S" when the
# whole swept side passes, or "none" when it fails at 0 skew.
proc dyn::max_skew {curve limit} {
    set d [dict create]
    foreach {s g} $curve { dict set d $s [expr {abs(double($g))}] }
    if {![dict exists $d 0]} { return {none none} }
    if {[dict get $d 0] > $limit} { return {none none} }
    set out {}
    foreach side {1 -1} {
        set pts [lsort -integer [lmap s [dict keys $d] {expr {$s * $side > 0 ? abs($s) : [continue]}}]]
        set ps 0; set pg [dict get $d 0]; set r ">=0"
        foreach s $pts {
            set g [dict get $d [expr {$s * $side}]]
            if {$g > $limit} {
                set r [format %.0f [expr {$ps + ($s - $ps) * ($limit - $pg) / ($g - $pg)}]]
                break
            }
            set ps $s; set pg $g; set r ">=$s"
        }
        lappend out $r
    }
    return $out
}
