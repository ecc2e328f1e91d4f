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

# ---- tails, yields, shape (the scale study, flow/mc/mc_yield.tcl) -------------

# log10 of the upper tail Q(z) = P(X > z) of the standard normal, any z:
# erf series below z = 3 (alternating, terms below e^{z^2/2} = 90), the
# continued fraction Q(z) = phi(z)/(z + 1/(z + 2/(z + ...))) above (exact
# to double precision there, and in log form, so z = 40 does not underflow)
proc mcstat::log10q {z} {
    if {$z < 0} { return [expr {log10(1.0 - 10 ** [mcstat::log10q [expr {-$z}]])}] }
    if {$z < 3} {
        set x [expr {$z / sqrt(2.0)}]; set term $x; set sum $x; set n 0
        while {abs($term) > 1e-17 * abs($sum)} {
            incr n
            set term [expr {-$term * $x * $x / $n}]
            set sum [expr {$sum + $term / (2 * $n + 1)}]
        }
        return [expr {log10(0.5 * (1.0 - 2.0 / sqrt(acos(-1)) * $sum))}]
    }
    set d 0.0
    for {set k 80} {$k >= 1} {incr k -1} { set d [expr {$k / ($z + $d)}] }
    return [expr {(-$z * $z / 2.0 - 0.5 * log(2 * acos(-1)) - log($z + $d)) / log(10)}]
}

# log10(10^a + 10^b)
proc mcstat::log10add {a b} {
    if {$a < $b} { lassign [list $a $b] b a }
    return [expr {$a + log10(1.0 + 10 ** ($b - $a))}]
}

# one-sided 95 % lower confidence bound of a yield with k failures in n
# runs (Clopper-Pearson: the fail probability p at which k or fewer
# failures happen with probability 0.05; k = 0 gives 1 - 0.05^(1/n))
proc mcstat::yield_lo {k n {alpha 0.05}} {
    if {$k >= $n} { return 0.0 }
    set lo [expr {double($k) / $n}]; set hi 1.0
    for {set it 0} {$it < 100} {incr it} {
        set p [expr {($lo + $hi) / 2}]
        # binomial CDF P(X <= k), terms built up from (1-p)^n
        set t [expr {exp($n * log(1.0 - $p))}]; set cdf $t
        for {set i 0} {$i < $k} {incr i} {
            set t [expr {$t * ($n - $i) / ($i + 1.0) * $p / (1.0 - $p)}]
            set cdf [expr {$cdf + $t}]
        }
        if {$cdf > $alpha} { set lo $p } else { set hi $p }
    }
    return [expr {1.0 - $hi}]
}

# sample skewness and excess kurtosis (moment estimators)
proc mcstat::shape {l} {
    set n [llength $l]; set m [mcstat::mean $l]
    set m2 0.0; set m3 0.0; set m4 0.0
    foreach x $l {
        set d [expr {$x - $m}]
        set m2 [expr {$m2 + $d * $d}]; set m3 [expr {$m3 + $d ** 3}]; set m4 [expr {$m4 + $d ** 4}]
    }
    set m2 [expr {$m2 / $n}]; set m3 [expr {$m3 / $n}]; set m4 [expr {$m4 / $n}]
    if {$m2 <= 0} { return {0.0 0.0} }
    return [list [expr {$m3 / $m2 ** 1.5}] [expr {$m4 / ($m2 * $m2) - 3.0}]]
}
