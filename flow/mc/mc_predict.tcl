# flow/mc/mc_predict.tcl -- hand prediction of DNL/INL spread of the 5-bit
# binary-weighted array from the unit current spread (docs/mismatch.md).
# Model: unit i carries I(1+e_i), e_i independent N(0, s); bit k = 2^k units.
# Endpoint fit: LSB = (I31 - I0)/31 = I(1 + mean(e)).  To first order
#   INL(k) = sum_{i in k} e_i - k*mean(e)
#   var INL(k) = s^2 k(31-k)/31           (max at k = 15, 16: 7.74 s^2)
#   DNL(16)  = S16 (1 - 1/31) - S15 (1 + 1/31), S16/S15 = sums over the
#              16 MSB units / the 15 others
#   var DNL(16) = s^2 (16*30^2 + 15*32^2)/31^2 = 30.97 s^2
# The reference transistor scales every unit by the same factor: a gain
# error that the endpoint fit removes exactly, so it adds nothing here.
namespace eval mcpred {}

proc mcpred::sigma_inl {s k} { return [expr {$s * sqrt($k * (31.0 - $k) / 31.0)}] }
proc mcpred::sigma_inl_max {s} { return [mcpred::sigma_inl $s 15] }
# relative LSB (gain) spread: reference device r plus the mean of 31 units
proc mcpred::sigma_lsb {s r} { return [expr {sqrt($r * $r + $s * $s / 31.0)}] }
proc mcpred::sigma_dnl16 {s} { return [expr {$s * sqrt((16 * 900.0 + 15 * 1024.0) / 961.0)}] }

# gaussian from the Tcl generator (Box-Muller), for the model Monte Carlo
proc mcpred::gauss {} {
    set u [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($u)) * cos(2 * acos(-1) * rand())}]
}

# Expected worst-of-R-runs max|DNL| and max|INL| (all codes) of the linear
# model with unit sigma s, by a fixed-seed model Monte Carlo of T trials of
# R runs: returns {E[worst dnl] E[worst inl] p90[worst dnl] p90[worst inl]
# p10[worst dnl] p10[worst inl]}
proc mcpred::expected_worst {s R {T 400} {seed 12345}} {
    expr {srand($seed)}
    set wd {}; set wi {}
    for {set t 0} {$t < $T} {incr t} {
        set md 0.0; set mi 0.0
        for {set r 0} {$r < $R} {incr r} {
            # units in bit order: bit k occupies 2^k consecutive units
            set e {}
            for {set u 0} {$u < 31} {incr u} { lappend e [expr {$s * [mcpred::gauss]}] }
            set bit {}; set u 0
            foreach b {0 1 2 3 4} {
                set sum 0.0
                for {set j 0} {$j < (1 << $b)} {incr j} { set sum [expr {$sum + 1 + [lindex $e $u]}]; incr u }
                lappend bit $sum
            }
            set iv {}
            for {set k 0} {$k < 32} {incr k} {
                set x 0.0
                foreach b {0 1 2 3 4} { if {$k >> $b & 1} { set x [expr {$x + [lindex $bit $b]}] } }
                lappend iv $x
            }
            set lsb [expr {[lindex $iv 31] / 31.0}]
            for {set k 1} {$k < 32} {incr k} {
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
