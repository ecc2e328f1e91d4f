# flow/views/datasheet_dyn.tcl -- the datasheet's dynamic section (issue M6 items
# 1-3): glitch impulse versus data skew (table and plot), the largest skew
# that meets the glitch row, the rows at the three supplies, SNDR of the
# settled samples, at mid-period and in continuous time. Sourced by
# flow/views/datasheet.tcl, whose procs val, ok_run, stats, fmtv, fig and md it
# uses; every figure comes from results.tsv (flow/char/dynamic.tcl's names).
namespace eval dsdyn {}

# metric names of one carry step and skew (differential / the two outputs)
proc dsdyn::steps {{s 0}} {
    set out {}
    foreach st [stim::steps_at $s] {
        lassign $st lo hi
        lappend out [list $lo $hi] [list $hi $lo]
    }
    return $out
}

# worst |G| over the carry steps and corners of one view at one skew (1.8 V):
# {value where} or {} when no corner has all steps (e.g. the CI form)
proc dsdyn::worst_at {view out s} {
    global corners
    set w {}
    foreach ct $corners {
        set ct [join $ct " "]
        if {![ok_run $view $ct]} continue
        foreach ft [dsdyn::steps $s] {
            lassign $ft f t
            set v [val $view $ct [dyn::gname $out $f $t $s]_1v8]
            if {![string is double -strict $v]} { return {} }
            if {$w eq {} || abs($v) > abs([lindex $w 0])} { set w [list $v "$ct, ${f}->$t"] }
        }
    }
    return $w
}

# the row's limit on the differential glitch
proc dsdyn::limit {} {
    foreach r $spec::rows { if {[dict get $r metric] eq "glitch_diff_pvs"} { return [dict get $r max] } }
    return {}
}

proc dsdyn::section {img} {
    global corners
    set lim [dsdyn::limit]
    set T "The glitch impulse is the integral of v(t) - v_ideal(t) over the update period, v_ideal the\n"
    append T "single-pole response to the code step: delay td and time constant tau fitted on the two\n"
    append T "full-scale steps of the same run (view, corner, supply, output), so the extracted output's\n"
    append T "parasitic capacitance is in the reference and only the DAC's own error is left (flow/char/dynamic.tcl).\n"
    append T "Data edges: linear ramps of [format %.0f [expr {$stim::edge * 1e12}]] ps\n"
    append T "([format %.0f [expr {0.8 * $stim::edge * 1e12}]] ps 10-90 %), CMOS levels 0 / VDD. Skew: the carry bit (the most significant\n"
    append T "bit that changes) arrives that much later (+) or earlier (-) than the other bits. Steps: the carries\n"
    append T "[join [lmap st [stim::carry_steps] {join $st {<->}}] {, }], both directions. Single-ended (SE) figures: the larger of OUTP and OUTN.\n\n"
    # fit
    append T "| view | td (ps) min / typ / max | tau (ns) min / typ / max |\n|---|---|---|\n"
    foreach view {sch ext} {
        append T "| $view | [join [stats $view fit_td_ps_diff_1v8] { / }] | [join [stats $view fit_tau_ns_diff_1v8] { / }] |\n"
    }
    append T "\n(differential output, VDD 1.8 V; td counts from [expr {[ix::b clock] eq {} ? {the start of the data edge} : {the start of the CLK edge (data moves half a period before it)}}].)\n\n"
    # glitch versus skew
    append T "### Glitch impulse versus data skew\n\n"
    append T "Worst |impulse| over the carry steps and the [llength $corners] corners, VDD 1.8 V (pV.s). The row glitch_diff_pvs\n"
    append T "holds [spec::fmt $lim] pV.s differential with the bits aligned at the pins; the row glitch_skew_ps holds the\n"
    append T "skew at which it is still met (from the impulses at [join [lsort -integer $stim::skews_spec] {, }] ps, every supply).\n\n"
    append T "| carry-bit skew (ps) | sch diff | sch at | sch SE | ext diff | ext at | ext SE |\n|---|---|---|---|---|---|---|\n"
    set series {}
    foreach view {sch ext} { set cur($view) {} }
    foreach s [dyn::sweep_skews] {
        set row "| [expr {$s > 0 ? "+$s" : $s}] |"
        foreach view {sch ext} {
            set d [dsdyn::worst_at $view diff $s]
            set p [dsdyn::worst_at $view OUTP $s]; set n [dsdyn::worst_at $view OUTN $s]
            if {$d eq {} || $p eq {} || $n eq {}} {
                append row " missing | - | missing |"
                continue
            }
            set se [expr {max(abs([lindex $p 0]), abs([lindex $n 0]))}]
            set flag [expr {abs([lindex $d 0]) > $lim ? " **over**" : ""}]
            append row " [fmtv [lindex $d 0]]$flag | [lindex $d 1] | [fmtv $se] |"
            lappend cur($view) $s [lindex $d 0]
        }
        append T "$row\n"
    }
    append T "\n"
    foreach view {sch ext} {
        if {[llength $cur($view)] < 4} {
            append T "- $view: the skew sweep is missing (the CI short form runs the spec skews only)\n"
            continue
        }
        lassign [dyn::max_skew $cur($view) $lim] late early
        lassign [stats $view glitch_skew_ps] tlo
        append T "- $view: **largest carry-bit skew that meets [spec::fmt $lim] pV.s at every corner: $late ps late, $early ps early** at 1.8 V;\n"
        append T "  over the three supplies (row glitch_skew_ps, from the impulses at 0 and +-25 ps): $tlo ps\n"
        set xs {}; set ys {}
        foreach {s g} $cur($view) { lappend xs $s; lappend ys [expr {abs($g)}] }
        lappend series [list "$view, worst over corners and steps" $xs $ys]
    }
    # per step at tt 27 (schematic), to show which carry sets the curve
    foreach ft [dsdyn::steps] {
        lassign $ft f t
        set xs {}; set ys {}
        foreach s [dyn::sweep_skews] {
            set v [val sch {tt 27} [dyn::gname diff $f $t $s]_1v8]
            if {![string is double -strict $v]} { set xs {}; break }
            lappend xs $s; lappend ys $v
        }
        if {[llength $xs] > 3 && $f < $t} { lappend series [list "sch tt 27, $f->$t (signed)" $xs $ys] }
    }
    set png [file join $img glitch_skew.png]
    set why [expr {[llength $series] ? [plot::glitch_skew $png $series $lim] : "no skew sweep in the results (full form only)"}]
    fig glitch_skew $png $why "differential glitch impulse versus carry-bit skew, VDD 1.8 V; dashed: the row's limit"
    append T "\n[dict get $::figs glitch_skew]\n\n"
    if {[ix::b clock] eq ""} {
        append T "A data skew s at a carry step where k units turn on and k-1 off leaves (k - 1/2) units' current\n"
        append T "on the wrong output for s (docs/hand_analysis.md section 13). Keep the bits' arrival at the pins\n"
        append T "within the stated skew; the D pins are not equally loaded (the MSB drives half the units, D0 one),\n"
        append T "so size each driver for its pin.\n\n"
    } else {
        append T "The flip-flops retime every switch-driver line on the CLK edge: a data skew inside the\n"
        append T "set-up/hold window (section Timing) does not reach the output, and the glitch is flat in the skew.\n\n"
    }
    # rows at the three supplies
    append T "### Dynamic rows at the three supplies\n\n"
    append T "min / typ / max over the corners; glitch at the spec skews, SNDR loss against the ideal record.\n\n"
    append T "| VDD | view | settling (ns) | glitch diff (pV.s) | glitch SE (pV.s) | SNDR settled (dB) | SNDR loss mid-period (dB) | CT SNDR (dB) | CT SNDR ideal (dB) | CT SNDR loss (dB) | CT SFDR (dB) |\n"
    append T "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach {v sfx old} {1.62 _1v62 _1v62 1.8 _1v8 {} 1.98 _1v98 _1v98} {
        foreach view {sch ext} {
            set cells [list $v $view]
            foreach m [list settle_ns$old glitch_diff_pvs$sfx glitch_se_pvs$sfx sndr_db$old sndr_mid_loss_db$sfx \
                           sndr_ct_db$sfx sndr_ct_ideal_db$sfx sndr_ct_loss_db$sfx sfdr_ct_db$sfx] {
                lappend cells [join [stats $view $m] { / }]
            }
            append T "| [join $cells { | }] |\n"
        }
    }
    set ideal [format %.2f [lindex [metrics::ideal_sndr_sfdr] 0]]
    append T "\nSNDR settled: the brief's row, samples 1 ns before each update (equal to the ideal record's\n"
    append T "$ideal dB: the DAC's error is far below the [ix::b bits]-bit rounding there). Mid-period: samples 10 ns after\n"
    append T "each update. CT: the held output over the Nyquist band (0..25 MHz), no sampling; its ideal is\n"
    append T "the rounded record held and filtered by the fitted pole (the hold's sinc and the pole lower the\n"
    append T "in-band rounding noise, hence above $ideal dB). The loss rows compare the measured spectrum with\n"
    append T "that ideal bin by bin (gain removed), so rounding cannot hide the DAC's own error.\n"
    return $T
}
