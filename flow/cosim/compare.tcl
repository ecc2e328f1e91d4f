# flow/cosim/compare.tcl -- the co-simulated block against the
# all-transistor block at one corner, code by code and step by step
# (library; needs bench.tcl and wave.tcl). The figures are cwave's; the
# tolerances are here, their reasons and the measured numbers in
# docs/cosim.md.
#
#   DC      I(OUTP) and I(OUTN) per code, read at the end of its period:
#           |cosim - transistor| <= 0.01 LSB on each output.
#   glitch  differential impulse against the RC response to the ideal step
#           put at the mean switching time of the lines (tsw; the pure
#           delay is not a glitch). The two views differ by
#             (a) the line skew: the impulse -sum dVd_k (t_k - tsw) that
#                 each view's lines make by not switching together. It is
#                 measured in each view from its own line times (the
#                 transistor flops spread by a few 10 ps; the bridges'
#                 rise and fall differ, so a carry's rising and falling
#                 lines cross VDD/2 apart too); the difference of the two
#                 is allowed in full;
#             (b) the edge shape: a bridge line is a linear ramp with the
#                 flop's 10-90 % time and the same 50 % point, not the
#                 flop's shape, so a unit's driver trips a few ps earlier
#                 or later than under the real edge: edge_frac (10 %) of
#                 that line's 10-90 % time, times the impulse per second
#                 of a unit (2 LSB RL, differential), summed over the
#                 switching units;
#             (c) the numerics: glitch_floor, the spread of the figure
#                 over time-step settings (50/100/200 ps grid, tt 27).
#           |G_cosim - G_tran| <= |a_cosim - a_tran| + b + c.
#   settle  settling to +-0.5 LSB on each output, measured from the CLK
#           edge (the datasheet figure, reported) and from tsw (checked:
#           the clock-to-Q of the transistor flops, 300-450 ps, and the
#           bridges' ~60-100 ps are the known difference, left out). Limit:
#           the tcq spread of the lines in each view, plus the glitch
#           limit turned into time at the step's height (an impulse
#           difference dG shifts an RC tail by dG / dVd).
#   timing  the premise of the two limits above, checked: the Verilog
#           lines cross VDD/2 within one bridge ramp (t_rise or t_fall /
#           0.8) + 25 ps of the CLK edge (d_cosim delay=1p, adc_bridge
#           1 ps, the grid point on the edge); a d_cosim left at its 1 ns
#           default fails here too.
# A step whose lines do not switch alike in the two views, or whose figure
# cannot be measured, is a disagreement too.
namespace eval ccompare {
    variable tol_dc_lsb   0.01
    variable edge_frac    0.1
    variable glitch_floor 0.3e-12
}
proc ccompare::ps {x} { return [format %.1f [expr {$x * 1e12}]] }

# dir: the corner's run folder (tran_dc/, tran_step/, cosim_dc_<vname>/,
# cosim_step_<vname>/ in it); cn: its name; dcodes: the staircase
# sequence; scodes, steps: the step deck's; edges: the flip-flop edge
# dict. Returns a dict: rep (report
# text), fails (one line each, naming the code), worst, wcode (DC).
proc ccompare::corner {dir cn vname dcodes scodes steps edges} {
    variable tol_dc_lsb; variable edge_frac; variable glitch_floor
    set cs [ix::b cosim]
    set lsb [ix::b lsb]; set vlsb [expr {$lsb * $cbench::RL}]
    set fails {}
    set w {}
    foreach kind {dc step} {
        foreach v {tran cosim} d [list tran_$kind cosim_${kind}_$vname] {
            set wf [file join $dir $d wave.txt]
            set x [expr {[file exists $wf] ? [cwave::read $wf] : {}}]
            if {$x eq {}} { ix::die "$cn:$v ($kind): no or short waveform ($wf)" }
            dict set w $kind $v $x
        }
    }
    set rep "\n== $cn\nflip-flop edge (10-90 %, the bridges' edges): rise [ccompare::ps [dict get $edges rise]] ps, fall [ccompare::ps [dict get $edges fall]] ps\n"
    # ---- DC per code
    set dt [cwave::dc [dict get $w dc tran] $dcodes]
    set dc [cwave::dc [dict get $w dc cosim] $dcodes]
    set worst 0.0; set wcode 0; set nbad 0
    append rep "DC per code: I(OUTP) transistor, cosim (uA); cosim - transistor (LSB) on OUTP, OUTN\n"
    for {set k 0} {$k < [ix::b ncodes]} {incr k} {
        if {![dict exists $dt $k] || ![dict exists $dc $k]} { ix::die "$cn: code $k not read" }
        lassign [dict get $dt $k] tp tn; lassign [dict get $dc $k] cp cq
        set ep [expr {($cp - $tp) / $lsb}]; set en [expr {($cq - $tn) / $lsb}]
        set e [expr {max(abs($ep), abs($en))}]
        append rep [format "  code %2d  %9.4f %9.4f  %+.5f %+.5f\n" $k [expr {$tp * 1e6}] [expr {$cp * 1e6}] $ep $en]
        if {$e > $worst} { set worst $e; set wcode $k }
        if {$e > $tol_dc_lsb} {
            incr nbad
            set big [expr {abs($ep) >= abs($en)}]
            lappend fails [format "%s code %d: DC differs by %+.3f LSB on %s (cosim %.3f uA, transistor %.3f uA; limit %.2f LSB)" \
                $cn $k [expr {$big ? $ep : $en}] [expr {$big ? "OUTP" : "OUTN"}] \
                [expr {($big ? $cp : $cq) * 1e6}] [expr {($big ? $tp : $tn) * 1e6}] $tol_dc_lsb]
        }
    }
    append rep [format "DC worst |difference| %.2e LSB at code %d (limit %.2f LSB), %d code(s) outside\n" $worst $wcode $tol_dc_lsb $nbad]
    # ---- steps
    append rep "steps: settling from the CLK edge, transistor / cosim (ns); settling from tsw: cosim - transistor, limit (ps) |\n"
    append rep "       glitch transistor / cosim, cosim - transistor, limit (pV s); line-skew part of each | line tcq transistor, bridge (ps)\n"
    foreach s $steps {
        lassign $s n a b
        set r [dict create]
        foreach v {tran cosim} {
            set x [cwave::step [dict get $w step $v] $v $n $a $b]
            if {[dict exists $x error]} { lappend fails "$cn step $a->$b (code $b, $v): [dict get $x error]"; set r {}; break }
            dict set r $v $x
        }
        if {$r eq {}} continue
        set T_ [dict get $r tran]; set C_ [dict get $r cosim]
        set lt [lsort [dict keys [dict get $T_ lines]]]; set lc [lsort [dict keys [dict get $C_ lines]]]
        if {$lt ne $lc} {
            lappend fails "$cn step $a->$b (code $b): the lines that switch differ (transistor: $lt; cosim: $lc)"
            continue
        }
        set tq [dict get $T_ tcq]; set cq [dict get $C_ tcq]
        set tcqmax [expr {max([dict get $edges rise], [dict get $edges fall]) / 0.8 + 25e-12}]
        if {[tcl::mathfunc::max {*}$cq] > $tcqmax || [tcl::mathfunc::min {*}$cq] < 0} {
            lappend fails [format "%s step %d->%d (code %d): the Verilog lines switch %.1f..%.1f ps after the CLK edge, not within the bridge ramp (%.1f ps)" \
                $cn $a $b $b [expr {[tcl::mathfunc::min {*}$cq] * 1e12}] [expr {[tcl::mathfunc::max {*}$cq] * 1e12}] [expr {$tcqmax * 1e12}]]
        }
        set spt [expr {[tcl::mathfunc::max {*}$tq] - [tcl::mathfunc::min {*}$tq]}]
        set spc [expr {[tcl::mathfunc::max {*}$cq] - [tcl::mathfunc::min {*}$cq]}]
        # (b): each switching line's units, its transistor 10-90 % time
        set shape 0.0
        dict for {l v} [dict get $T_ lines] {
            set shape [expr {$shape + [dict get $cs lines $l] * 2 * $vlsb * $edge_frac * [lindex $v 2]}]
        }
        set dskew [expr {[dict get $C_ skew] - [dict get $T_ skew]}]
        set dg [expr {[dict get $C_ glitch] - [dict get $T_ glitch]}]
        set tolg [expr {abs($dskew) + $shape + $glitch_floor}]
        set ds [expr {[dict get $C_ settle_sw] - [dict get $T_ settle_sw]}]
        set dvd [expr {max(abs([dict get $T_ dvd]), 2 * $vlsb)}]
        set tols [expr {$spt + $spc + $tolg / $dvd}]
        append rep [format "  %2d->%-2d %6.3f / %6.3f  %+6.1f lim %5.1f | %+8.3f / %+8.3f  %+6.3f lim %6.3f  skew %+.3f / %+.3f | %s..%s, %s..%s\n" \
            $a $b [expr {[dict get $T_ settle] * 1e9}] [expr {[dict get $C_ settle] * 1e9}] [ccompare::ps $ds] [ccompare::ps $tols] \
            [expr {[dict get $T_ glitch] * 1e12}] [expr {[dict get $C_ glitch] * 1e12}] [expr {$dg * 1e12}] [expr {$tolg * 1e12}] \
            [expr {[dict get $T_ skew] * 1e12}] [expr {[dict get $C_ skew] * 1e12}] \
            [ccompare::ps [tcl::mathfunc::min {*}$tq]] [ccompare::ps [tcl::mathfunc::max {*}$tq]] \
            [ccompare::ps [tcl::mathfunc::min {*}$cq]] [ccompare::ps [tcl::mathfunc::max {*}$cq]]]
        if {abs($ds) > $tols} {
            lappend fails [format "%s step %d->%d (code %d): settling from the line switching differs by %+.1f ps (transistor %.3f ns, cosim %.3f ns; limit %.1f ps)" \
                $cn $a $b $b [expr {$ds * 1e12}] [expr {[dict get $T_ settle_sw] * 1e9}] [expr {[dict get $C_ settle_sw] * 1e9}] [expr {$tols * 1e12}]]
        }
        if {abs($dg) > $tolg} {
            lappend fails [format "%s step %d->%d (code %d): glitch differs by %+.3f pV s (transistor %+.3f, cosim %+.3f; limit %.3f pV s)" \
                $cn $a $b $b [expr {$dg * 1e12}] [expr {[dict get $T_ glitch] * 1e12}] [expr {[dict get $C_ glitch] * 1e12}] [expr {$tolg * 1e12}]]
        }
    }
    return [dict create rep $rep fails $fails worst $worst wcode $wcode]
}
