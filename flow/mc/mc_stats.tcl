# flow/mc/mc_stats.tcl -- sample statistics for the Monte-Carlo study.
namespace eval mcstat {
    # standard normal quantiles used for two-sided 95 % intervals
    variable z975 1.959963985
}

proc mcstat::mean {l} { return [expr {[tcl::mathop::+ 0.0 {*}$l] / [llength $l]}] }

# sample standard deviation (N-1)
proc mcstat::std {l} {
    set m [mcstat::mean $l]; set s 0.0
    foreach x $l { set s [expr {$s + ($x - $m) ** 2}] }
    return [expr {sqrt($s / ([llength $l] - 1))}]
}

# chi-square quantile, Wilson-Hilferty approximation (relative error
# < 1e-3 for k >= 10, far below the interval width it is used for)
proc mcstat::chi2q {k z} {
    set a [expr {2.0 / (9.0 * $k)}]
    return [expr {$k * (1.0 - $a + $z * sqrt($a)) ** 3}]
}

# 95 % confidence interval of sigma from a sample std s of N values,
# assuming normal data: sqrt((N-1)s^2/chi2_{.975}) .. sqrt((N-1)s^2/chi2_{.025})
proc mcstat::sigma_ci {s n} {
    variable z975
    set k [expr {$n - 1}]
    return [list [expr {$s * sqrt($k / [mcstat::chi2q $k $z975])}] \
                 [expr {$s * sqrt($k / [mcstat::chi2q $k [expr {-$z975}]])}]]
}

# per-index std over runs: rows = list of equal-length vectors
proc mcstat::std_cols {rows} {
    set out {}
    set n [llength [lindex $rows 0]]
    for {set i 0} {$i < $n} {incr i} {
        set col {}
        foreach r $rows { lappend col [lindex $r $i] }
        lappend out [mcstat::std $col]
    }
    return $out
}
