# flow/mc/mc_yield.tcl -- yield of a Monte-Carlo study against the spec rows
# that depend on matching, with a fitted margin in sigma to each limit.
#
# Which rows depend on matching (the MC varies device mismatch only, at
# VDD = the block's vdd and the fixture's ideal IREF):
#   dnl_lsb, inl_lsb, mc_worst_lsb  unit-to-unit current mismatch is what
#                   they measure (the endpoint fit removes the common part)
#   gain_err_pct    reference-to-units mismatch and the mean of the units
#   lsb_ua, fs_ua   the same gain shift, seen against the +-10 % window
#   idd_ma          moves with full scale (31 units + reference)
#   offset_lsb      off-switch leakage, exponential in the switch's Vt
#                   mismatch (tiny: it checks that nothing switches on)
# Rows left out, and why: the _1v62/_1v98 supply variants (the mismatch of a
# unit is its Vt error over its overdrive, which the supply does not set;
# the MC runs at one supply), settling, glitch, SNDR/SFDR (transient: they
# see matching only through INL, which is held here directly), compliance,
# PSRR, Rout, IREF sensitivity and gain_sys_pct (systematic by definition:
# gain_sys is the part of the gain budget left after 3 sigma of mismatch),
# iref_v (the reference's Vt mismatch, 1.3 mV, against a 130 mV margin),
# the sink rows (the user's sink), area.
#
# Fits. A scalar per run (LSB, FS, gain, IDD, offset) is one linear function
# of the Gaussian device errors to first order: Gaussian; mean and sigma
# over the runs, margin = distance of the mean to the nearer limit in sigma.
# DNL/INL rows: the per-run figure is max |x_k| over codes, which is not
# Gaussian (a maximum of correlated folded Gaussians: skewed, bounded below
# by 0, and its spread is narrower than any one code's). Each code's x_k IS
# Gaussian (a sum of unit errors), so each code is fitted (mean mu_k, sigma
# s_k) and the maximum is handled analytically: the run fails when any
# |x_k| > L, so P(fail) <= sum_k [Q((L-mu_k)/s_k) + Q((L+mu_k)/s_k)]
# (union bound; in the tail the events hardly overlap, so it is also the
# estimate), and the margin is min_k (L-|mu_k|)/s_k, at the code that sets
# the tail. The mean and sigma of the per-run maximum are reported beside it
# for comparison only: (L - mean)/sigma of the maximum overstates the margin
# (measured on ixsteer: 1.6 to 2.1 times), because its spread is narrower than
# the code's.
# The shape of the worst code (skewness, excess kurtosis, each with its
# standard error sqrt(6/N), sqrt(24/N)) is reported to check the Gaussian fit.
source [file join [file dirname [info script]] mc_stats.tcl]

namespace eval mcyield {
    # metric  kind  per-run source
    #   scalar: key of metrics::dc_one;  codes: the DNL and/or INL vectors
    variable rows {
        dnl_lsb      codes  {dnl}
        inl_lsb      codes  {inl}
        mc_worst_lsb codes  {dnl inl}
        gain_err_pct scalar gain_err_pct
        lsb_ua       scalar lsb_ua
        fs_ua        scalar fs_ua
        idd_ma       scalar idd_ma
        offset_lsb   scalar offset_lsb
    }
}

# the spec row of a metric (spec::rows must be loaded)
proc mcyield::spec_row {metric} {
    foreach r $spec::rows { if {[dict get $r metric] eq $metric} { return $r } }
    return {}
}

# distance of value v inside the row's limits (negative = outside)
proc mcyield::inside {row v} {
    set x [expr {[dict get $row abs] ? abs($v) : $v}]
    set m {}
    if {[dict get $row max] ne {}} { set m [expr {[dict get $row max] - $x}] }
    if {[dict get $row min] ne {}} {
        set mm [expr {$x - [dict get $row min]}]
        set m [expr {$m eq {} ? $mm : min($m, $mm)}]
    }
    return $m
}

# margin in sigma of a Gaussian (mu, s) to the row's limits, and log10 of
# the probability outside them
proc mcyield::gauss_margin {row mu s} {
    set lim {}
    if {[dict get $row abs]} {
        set L [dict get $row max]
        lappend lim [expr {$L - $mu}] [expr {$L + $mu}]
    } else {
        if {[dict get $row max] ne {}} { lappend lim [expr {[dict get $row max] - $mu}] }
        if {[dict get $row min] ne {}} { lappend lim [expr {$mu - [dict get $row min]}] }
    }
    if {$s <= 0} { return [list Inf -Inf] }
    set z [tcl::mathfunc::min {*}$lim]
    set lp {}
    foreach d $lim {
        set q [mcstat::log10q [expr {$d / $s}]]
        set lp [expr {$lp eq {} ? $q : [mcstat::log10add $lp $q]}]
    }
    return [list [expr {$z / $s}] $lp]
}

# runs: list of dicts {fig <dict> dnl <list> inl <list>}.
# Returns a list of dicts, one per row: metric limit n fails yield yield_lo
# mean sigma margin at log10_pfail [max_mean max_sigma max_margin skew kurt]
proc mcyield::analyse {runs} {
    variable rows
    set n [llength $runs]
    set out {}
    foreach {metric kind src} $rows {
        set row [mcyield::spec_row $metric]
        if {$row eq {}} continue
        set r [dict create metric $metric limit [spec::limit_text $row] unit [dict get $row unit] n $n kind $kind]
        # per-run value of the row
        set vals {}
        foreach run $runs {
            if {$kind eq "scalar"} {
                lappend vals [dict get $run fig $src]
            } else {
                set w 0.0
                foreach v $src { set w [expr {max($w, [metrics::maxabs [dict get $run $v]])}] }
                lappend vals $w
            }
        }
        set fails 0
        foreach v $vals { if {[mcyield::inside $row $v] < 0} { incr fails } }
        dict set r fails $fails
        dict set r yield [expr {double($n - $fails) / $n}]
        dict set r yield_lo [mcstat::yield_lo $fails $n]
        dict set r worst [lindex [lsort -real -command [list mcyield::cmp_margin $row] $vals] 0]
        if {$kind eq "scalar"} {
            set mu [mcstat::mean $vals]; set s [mcstat::std $vals]
            lassign [mcyield::gauss_margin $row $mu $s] z lp
            lassign [mcstat::shape $vals] sk ku
            dict set r mean $mu; dict set r sigma $s; dict set r margin $z; dict set r at -
            dict set r log10_pfail $lp; dict set r skew $sk; dict set r kurt $ku
        } else {
            # per-code Gaussian over every code of every vector
            set best {}; set lp {}
            foreach v $src {
                set cols [llength [dict get [lindex $runs 0] $v]]
                for {set k 0} {$k < $cols} {incr k} {
                    set col [lmap run $runs {lindex [dict get $run $v] $k}]
                    set s [mcstat::std $col]
                    # endpoint codes of INL are 0 by construction
                    if {$s <= 0} continue
                    set mu [mcstat::mean $col]
                    lassign [mcyield::gauss_margin $row $mu $s] z p
                    set lp [expr {$lp eq {} ? $p : [mcstat::log10add $lp $p]}]
                    if {$best eq {} || $z < [lindex $best 0]} {
                        # DNL index k is the step k -> k+1; INL index k is code k
                        set at [expr {$v eq "dnl" ? "DNL [expr {$k}]-[expr {$k + 1}]" : "INL $k"}]
                        set best [list $z $mu $s $at {*}[mcstat::shape $col]]
                    }
                }
            }
            lassign $best z mu s at sk ku
            dict set r mean $mu; dict set r sigma $s; dict set r margin $z; dict set r at $at
            dict set r log10_pfail $lp; dict set r skew $sk; dict set r kurt $ku
            # the per-run maximum, fitted with mean and sigma (for comparison)
            set mm [mcstat::mean $vals]; set ms [mcstat::std $vals]
            dict set r max_mean $mm; dict set r max_sigma $ms
            dict set r max_margin [lindex [mcyield::gauss_margin $row $mm $ms] 0]
        }
        lappend out $r
    }
    return $out
}

proc mcyield::cmp_margin {row a b} {
    set ma [mcyield::inside $row $a]; set mb [mcyield::inside $row $b]
    return [expr {$ma < $mb ? -1 : ($ma > $mb ? 1 : 0)}]
}

proc mcyield::fmt {x {p 4}} {
    if {$x in {Inf -Inf}} { return $x }
    return [format %.${p}g $x]
}

# printable table of one corner's analysis
proc mcyield::table {label res} {
    set hdr [format "%-13s %-15s %9s %8s %9s %11s %11s %8s %-11s %s" \
        metric limit pass/N yield "lo95 %" mean sigma margin "at" "P(fail) est"]
    set lines [list "yield at $label" $hdr [string repeat - [string length $hdr]]]
    foreach r $res {
        set lp [dict get $r log10_pfail]
        set pf [expr {$lp eq "-Inf" ? "0" : ($lp < -300 ? "<1e-300" : [format %.1e [expr {10 ** $lp}]])}]
        lappend lines [format "%-13s %-15s %9s %8s %9s %11s %11s %8s %-11s %s" \
            [dict get $r metric] "[dict get $r limit] [dict get $r unit]" \
            "[expr {[dict get $r n] - [dict get $r fails]}]/[dict get $r n]" \
            [format %.4f [dict get $r yield]] [format %.3f [expr {100 * [dict get $r yield_lo]}]] \
            [mcyield::fmt [dict get $r mean]] [mcyield::fmt [dict get $r sigma]] \
            [mcyield::fmt [dict get $r margin] 3] [dict get $r at] $pf]
    }
    set codes [lsearch -all -inline -index 1 -exact [lmap r $res {list $r [dict get $r kind]}] codes]
    foreach c $codes {
        set r [lindex $c 0]
        lappend lines [format "  %-13s worst per run: mean %s sigma %s -> (L-mean)/sigma %s (not the margin: see flow/mc/mc_yield.tcl)" \
            [dict get $r metric] [mcyield::fmt [dict get $r max_mean]] [mcyield::fmt [dict get $r max_sigma]] \
            [mcyield::fmt [dict get $r max_margin] 3]]
    }
    return [join $lines \n]
}
