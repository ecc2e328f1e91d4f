# blocks/ixsteer6/hand/ix6lib.tcl -- small helpers shared by the ixsteer6
# hand scripts (segmentation.tcl, char_tt.tcl): the code record, the
# decoded lines of a code, and the coherent SNDR/SFDR.
namespace eval ix6 {
    variable N 64   ;# record length
    variable M 3    ;# cycles in the record: odd, coprime with 64
}

# full-scale sine quantised to 0..full: round(h + h sin(2 pi M n / N)), h = full/2
proc ix6::sine_codes {{full 63} {N 64} {M 3}} {
    set h [expr {$full / 2.0}]; set out {}
    for {set n 0} {$n < $N} {incr n} {
        lappend out [expr {max(0, min($full, int(round($h + $h * sin(2 * acos(-1) * $M * $n / $N)))))}]
    }
    return $out
}

# the ten retimed lines of a code (3+3): B0 B1 B2 T1..T7
proc ix6::lines_of {code} {
    set l {}
    foreach k {0 1 2} { lappend l [expr {($code >> $k) & 1}] }
    set c [expr {$code >> 3}]
    foreach k {1 2 3 4 5 6 7} { lappend l [expr {$c >= $k}] }
    return $l
}

# SNDR and SFDR (dB) of a real record with the signal in bin M (DC removed,
# no window: coherent)
proc ix6::sndr {x M} {
    set N [llength $x]; set pi [expr {acos(-1)}]
    set mean [expr {[tcl::mathop::+ {*}$x] / double($N)}]
    set sig 0; set nd 0; set spur 0
    for {set k 1} {$k <= $N / 2} {incr k} {
        set re 0.0; set im 0.0; set n 0
        foreach v $x {
            set a [expr {2 * $pi * $k * $n / $N}]
            set re [expr {$re + ($v - $mean) * cos($a)}]; set im [expr {$im - ($v - $mean) * sin($a)}]
            incr n
        }
        set P [expr {$re * $re + $im * $im}]
        if {$k == $M} { set sig $P } else { set nd [expr {$nd + $P}]; set spur [expr {max($spur, $P)}] }
    }
    if {$nd <= 0 || $spur <= 0} { return {} }
    return [list [expr {10 * log10($sig / $nd)}] [expr {10 * log10($sig / $spur)}]]
}
