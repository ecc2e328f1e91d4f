# flow/mc/mc_predict.tcl -- hand prediction of DNL/INL spread of an n-bit
# binary-weighted array from the unit current spread (blocks/<block>/mismatch.md).
# Model: unit i carries I(1+e_i), e_i independent N(0, s); bit k = 2^k units,
# M = 2^n - 1 units. Endpoint fit: LSB = (I_M - I_0)/M = I(1 + mean(e)).
# To first order
#   INL(k) = sum_{i in k} e_i - k*mean(e)
#   var INL(k) = s^2 k(M-k)/M              (max at k = (M-1)/2: 7.74 s^2 for n = 5)
#   DNL at the major carry = S_A (1 - 1/M) - S_B (1 + 1/M), S_A/S_B = sums
#              over the A = 2^(n-1) MSB units / the B = A-1 others
#   var DNL(carry) = s^2 (A (M-1)^2 + B (M+1)^2)/M^2   (30.97 s^2 for n = 5)
# The reference transistor scales every unit by the same factor: a gain
# error that the endpoint fit removes exactly, so it adds nothing here.
# (A segmented block needs its own unit-to-code map; not modelled here.)
namespace eval mcpred {}

proc mcpred::units {n} { return [expr {(1 << $n) - 1}] }
proc mcpred::sigma_inl {s k n} { set M [mcpred::units $n]; return [expr {$s * sqrt($k * double($M - $k) / $M)}] }
proc mcpred::sigma_inl_max {s n} { return [mcpred::sigma_inl $s [expr {[mcpred::units $n] / 2}] $n] }
# relative LSB (gain) spread: reference device r plus the mean of M units
proc mcpred::sigma_lsb {s r n} { return [expr {sqrt($r * $r + $s * $s / [mcpred::units $n])}] }
proc mcpred::sigma_dnl_carry {s n} {
    set M [mcpred::units $n]; set A [expr {1 << ($n - 1)}]; set B [expr {$A - 1}]
    return [expr {$s * sqrt(($A * ($M - 1.0) ** 2 + $B * ($M + 1.0) ** 2) / double($M * $M))}]
}

# gaussian from the Tcl generator (Box-Muller), for the model Monte Carlo
proc mcpred::gauss {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2 * acos(-1) * rand())}]
}

# Expected worst-of-R-runs max|DNL| and max|INL| (all codes) of the linear
# model with unit sigma s, by a fixed-seed model Monte Carlo of T trials of
# R runs: returns {E[worst dnl] E[worst inl] p90[worst dnl] p90[worst inl]
# p10[worst dnl] p10[worst inl]}
proc mcpred::expected_worst {s R n {T 400} {seed 12345}} {
    expr {srand($seed)}
    set M [mcpred::units $n]
    set wd {}; set wi {}
    for {set t 0} {$t < $T} {incr t} {
        set md 0.0; set mi 0.0
        for {set r 0} {$r < $R} {incr r} {
            # units in bit order: bit k occupies 2^k consecutive units
            set bit {}
            for {set b 0} {$b < $n} {incr b} {
                set sum 0.0
                for {set j 0} {$j < (1 << $b)} {incr j} { set sum [expr {$sum + 1 + $s * [mcpred::gauss]}] }
                lappend bit $sum
            }
            set iv {}
            for {set k 0} {$k <= $M} {incr k} {
                set x 0.0
                for {set b 0} {$b < $n} {incr b} { if {$k >> $b & 1} { set x [expr {$x + [lindex $bit $b]}] } }
                lappend iv $x
            }
            set lsb [expr {[lindex $iv $M] / double($M)}]
            for {set k 1} {$k <= $M} {incr k} {
                set inl [expr {[lindex $iv $k] / $lsb - $k}]
                set dnl [expr {([lindex $iv $k] - [lindex $iv [expr {$k - 1}]]) / $lsb - 1}]
                set mi [expr {max($mi, abs($inl))}]; set md [expr {max($md, abs($dnl))}]
            }
        }
        lappend wd $md; lappend wi $mi
    }
    set wd [lsort -real $wd]; set wi [lsort -real $wi]
    set p [expr {int(0.9 * $T)}]; set q [expr {int(0.1 * $T)}]
    return [list [expr {[tcl::mathop::+ {*}$wd] / $T}] [expr {[tcl::mathop::+ {*}$wi] / $T}] \
                 [lindex $wd $p] [lindex $wi $p] [lindex $wd $q] [lindex $wi $q]]
}
