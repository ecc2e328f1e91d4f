# flow/cosim/wave.tcl -- figures of one co-simulation bench run (library):
# the waveform of flow/cosim/bench.tcl's decks turned into DC per code,
# line switching times, settling time and glitch impulse per step. Both
# views (tran, cosim) are measured by the same procedures.
namespace eval cwave {}

# wave.txt (wr_singlescale, wr_vecnames): dict name -> list, plus "time".
# Names are lower-case as ngspice writes them.
proc cwave::read {path} {
    set f [open $path]
    gets $f head
    set names [regexp -all -inline {\S+} $head]
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    set ncol [llength $names]
    set rows 0
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] != $ncol} continue
        foreach n $names v $w { dict lappend cols $n $v }
        incr rows
    }
    close $f
    if {$rows < 100} { return {} }
    return $cols
}

# index of the last sample at or before x (binary search)
proc cwave::idx {t x} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {$x <= [lindex $t 0]} { return 0 }
    if {$x >= [lindex $t $hi]} { return $hi }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    return $lo
}
proc cwave::at {t y x} {
    set i [cwave::idx $t $x]
    if {$i >= [llength $t] - 1} { return [lindex $y end] }
    set t0 [lindex $t $i]; set t1 [lindex $t [expr {$i + 1}]]
    if {$t1 == $t0} { return [lindex $y $i] }
    return [expr {[lindex $y $i] + ([lindex $y [expr {$i + 1}]] - [lindex $y $i]) * ($x - $t0) / ($t1 - $t0)}]
}
# first time in [a, b] at which y crosses level (interpolated); "" if none
proc cwave::cross {t y level a b} {
    set i [cwave::idx $t $a]
    set n [llength $t]
    set yp [lindex $y $i]; set tp [lindex $t $i]
    for {incr i} {$i < $n} {incr i} {
        set tt [lindex $t $i]; set yy [lindex $y $i]
        if {$tp > $b} break
        if {($yp - $level) * ($yy - $level) <= 0 && $yy != $yp && $tt >= $a} {
            return [expr {$tp + ($level - $yp) * ($tt - $tp) / ($yy - $yp)}]
        }
        set tp $tt; set yp $yy
    }
    return ""
}

# DC per code of the staircase: dict code -> {I(OUTP) I(OUTN)} in A, read
# at the end of each code's period (cbench::t_read), lead-in left out
proc cwave::dc {w codes} {
    cbench::use dc
    set t [dict get $w time]; set res [dict create]
    for {set n 2} {$n < [llength $codes]} {incr n} {
        set c [lindex $codes $n]
        if {[dict exists $res $c]} continue
        set tr [cbench::t_read $n]
        dict set res $c [list [cwave::at $t [dict get $w i(vap)] $tr] [cwave::at $t [dict get $w i(van)] $tr]]
    }
    return $res
}

# one step (period n, code a -> b) in one view:
#   lines   dict line -> {direction t50 t10-90} of every line that switches
#           (t50: the 50 % crossing after the CLK edge)
#   tcq     list of (t50 - CLK edge) of those lines
#   tsw     their mean t50: where the ideal step is put
#   settle  time from the CLK edge until both outputs stay within
#           +-0.5 LSB of their end value (the block's settling figure);
#           settle_sw: the same from tsw
#   glitch  integral over the period (CLK edge to read time) of
#           (vd - vd_ideal) dt, vd = v(OUTP) - v(OUTN), vd_ideal the
#           single-pole RC response (tau = RL CL) to the ideal step from
#           vd at the CLK edge to vd at the read time, starting at tsw.
#           Putting the ideal step at tsw (not at the CLK edge) leaves the
#           pure delay out of the impulse: what remains is the glitch of
#           the switching itself (line skew, charge feed-through, the
#           carry's unequal turn-on/turn-off).
#   skew    the part of the glitch the line skew alone predicts:
#           -sum_k dVd_k (t50_k - tsw), dVd_k the differential step line k
#           makes (+-2 units_k LSB RL); 0 when the lines switch together
proc cwave::step {w view n a b} {
    cbench::use step
    set t [dict get $w time]
    set tc [cbench::t_clk $n]; set te [cbench::t_read $n]
    set vdd $cbench::vdd
    set vlsb [expr {[ix::b lsb] * $cbench::RL}]
    set units [dict get [ix::b cosim] lines]
    set lines [dict create]; set tcq {}; set sum 0.0; set k 0
    foreach l [cbench::lines] {
        set y [dict get $w v([cbench::linenode $view $l])]
        set v0 [cwave::at $t $y [expr {$tc - 0.5e-9}]]; set v1 [cwave::at $t $y $te]
        if {abs($v1 - $v0) < 0.5 * $vdd} continue
        set dir [expr {$v1 > $v0 ? 1 : -1}]
        set t50 [cwave::cross $t $y [expr {0.5 * $vdd}] $tc $te]
        set t10 [cwave::cross $t $y [expr {($dir > 0 ? 0.1 : 0.9) * $vdd}] [expr {$tc - 0.5e-9}] $te]
        set t90 [cwave::cross $t $y [expr {($dir > 0 ? 0.9 : 0.1) * $vdd}] [expr {$tc - 0.5e-9}] $te]
        if {$t50 eq "" || $t10 eq "" || $t90 eq ""} { return [list error "line $l does not complete its edge in period $n"] }
        dict set lines $l [list $dir $t50 [expr {$t90 - $t10}]]
        lappend tcq [expr {$t50 - $tc}]
        set sum [expr {$sum + $t50}]; incr k
    }
    # the lines that must switch: those whose Verilog/decoder value differs
    if {$k == 0} { return [list error "no line switches in period $n ($a -> $b)"] }
    set tsw [expr {$sum / $k}]
    set skew 0.0
    dict for {l v} $lines {
        lassign $v dir t50
        set dvd [expr {2.0 * $dir * [dict get $units $l] * $vlsb}]
        set skew [expr {$skew - $dvd * ($t50 - $tsw)}]
    }
    # settling, each output, from the CLK edge
    set last $tc
    foreach o {v(outp) v(outn)} {
        set y [dict get $w $o]; set fin [cwave::at $t $y $te]
        set i [cwave::idx $t $tc]
        for {} {$i < [llength $t]} {incr i} {
            set tt [lindex $t $i]
            if {$tt > $te} break
            set e0 [expr {abs([lindex $y $i] - $fin) - 0.5 * $vlsb}]
            if {$e0 <= 0} continue
            # out of the band at sample i: it leaves it for the last time
            # between i and i + 1 (interpolated)
            set j [expr {min($i + 1, [llength $t] - 1)}]
            set e1 [expr {abs([lindex $y $j] - $fin) - 0.5 * $vlsb}]
            set tx [expr {$e1 < 0 ? $tt + $e0 / ($e0 - $e1) * ([lindex $t $j] - $tt) : [lindex $t $j]}]
            set last [expr {max($last, $tx)}]
        }
    }
    # glitch impulse, differential, trapezoidal over the period
    set tau [expr {$cbench::RL * $cbench::CL}]
    set p [dict get $w v(outp)]; set q [dict get $w v(outn)]
    set vd0 [expr {[cwave::at $t $p $tc] - [cwave::at $t $q $tc]}]
    set vd1 [expr {[cwave::at $t $p $te] - [cwave::at $t $q $te]}]
    set g 0.0; set tp ""; set ep 0.0
    set i [cwave::idx $t $tc]
    for {} {$i < [llength $t]} {incr i} {
        set tt [lindex $t $i]
        if {$tt < $tc} continue
        if {$tt > $te} break
        set id [expr {$tt <= $tsw ? $vd0 : $vd0 + ($vd1 - $vd0) * (1 - exp(-($tt - $tsw) / $tau))}]
        set e [expr {[lindex $p $i] - [lindex $q $i] - $id}]
        if {$tp ne ""} { set g [expr {$g + 0.5 * ($e + $ep) * ($tt - $tp)}] }
        set tp $tt; set ep $e
    }
    return [dict create lines $lines tcq $tcq tsw $tsw settle [expr {$last - $tc}] \
        settle_sw [expr {$last - $tsw}] glitch $g skew $skew dvd [expr {$vd1 - $vd0}]]
}
