# tests/test_metrics.tcl -- the figure-of-merit code on inputs with known
# answers: an ideal ramp, a ramp with a planted step error, the ideal
# quantised record, an RC step for settling.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow char metrics.tcl]
set bad 0
proc near {name got want tol} {
    if {abs($got - $want) > $tol} { puts "FAIL $name: got $got, want $want +- $tol"; set ::bad 1 }
}
# ideal ramp, 10 uA LSB
set ramp {}; for {set k 0} {$k < 32} {incr k} { lappend ramp [expr {$k * 10e-6}] }
set l [metrics::linearity $ramp]
near "ideal LSB" [dict get $l lsb] 10e-6 1e-15
near "ideal DNL" [metrics::maxabs [dict get $l dnl]] 0 1e-9
# +3 uA on every code >= 16: MSB 0.3 LSB too big (before endpoint refit)
set bent {}; foreach i $ramp { lappend bent [expr {$i >= 160e-6 ? $i + 3e-6 : $i}] }
set l [metrics::linearity $bent]
set dnl [dict get $l dnl]
near "planted step index" [expr {[metrics::argmaxabs $dnl] + 1}] 16 0
near "planted DNL at 16" [lindex $dnl 15] [expr {(13.0 / (313.0 / 31)) - 1}] 1e-9
# ideal record of the stimulus: 5-bit quantised sine, 31.37 dB SNDR
lassign [metrics::ideal_sndr_sfdr] sndr sfdr
near "ideal SNDR" $sndr 31.37 0.01
# pure sine: SNDR must be huge
set x {}; for {set n 0} {$n < 64} {incr n} { lappend x [expr {sin(2 * acos(-1) * 3 * $n / 64.0)}] }
set P [metrics::power_spectrum $x]
near "pure sine bin 3 power" [lindex $P 3] [expr {32.0 * 32.0}] 1e-6
# RC step, tau 2 ns, to 0.5 LSB of 31 LSB: t = tau ln(62) = 8.25 ns
set t {}; set y {}
for {set i 0} {$i <= 2000} {incr i} { set tt [expr {$i * 10e-12}]; lappend t $tt; lappend y [expr {0.62 * (1 - exp(-$tt / 2e-9))}] }
near "RC settling" [expr {[metrics::settle_time $t $y 0 20e-9 0.62 0.01] * 1e9}] [expr {2 * log(62)}] 0.02

# ---- worst over the supplies, on unequal per-supply figures -------------------
# A synthetic run directory (its ngspice.log as the benches print it) with
# each figure different at the three supplies, the worst at one supply,
# then at another (two orders): each row must take the value its limit
# judges -- the lowest pin voltage, PSRR and Rout, the highest pin voltage
# and Rout's INL, the sensitivity farthest from 1, the gain error largest
# in |x|, the longest set-up/hold of the bits; the glitch rows
# (dyn::over_supplies) the largest |glitch|, loss, the lowest CT SNDR/SFDR
# and skew tolerance. A min and max changing places fails here.
set fs [ix::b fscode]; set lsb [ix::b lsb]
set work [file join $root build test metrics]
# figs: supply -> {iref_v psrr g0 sens gain setup} (setup: of one bit);
# returns the run dir
proc synth_run {name figs} {
    global fs lsb work
    set dir [file join $work $name]; file mkdir $dir
    set log {}
    dict for {v f} $figs {
        lassign $f iv ps g0 sens gain su
        lappend log "@@ iref_v_$v $iv" "@@ psrr_dc_$v $ps" "@@ psrr_1m_$v [expr {$ps - 10}]"
        # the set-up time of one bit (a clocked block's bits: setup_d<bit>)
        lappend log "@@ setup_d[string map {. {}} $v] $su"
        for {set k 0} {$k <= $fs} {incr k} {
            # the transfer with gain error gain %, currents in nA; the output
            # conductance g0 * code nS (Rout's INL grows with g0)
            lappend log "@@raw dc $v $k [expr {$k * $lsb * (1 + $gain / 100.0) * 1e9}] [expr {($fs - $k) * $lsb * 1e9}] 0"
            lappend log "@@raw rout $v $k [expr {$g0 * $k}]"
        }
        # LSB at IREF 9, 10, 11 uA: 10 - S, 10, 10 + S gives sensitivity S
        foreach ir {9 10 11} l [list [expr {10 - $sens}] 10 [expr {10 + $sens}]] {
            lappend log "@@raw sens $v $ir 0 0" "@@raw sens $v $ir $fs [expr {$l * $fs}]"
        }
    }
    ix::spit $dir/ngspice.log "[join $log \n]\n"
    ix::spit $dir/form "full\n"
    return $dir
}
proc pick {how vals} {
    set w [lindex $vals 0]
    foreach x $vals {
        switch $how {
            min { if {$x < $w} { set w $x } }  max { if {$x > $w} { set w $x } }
            far1 { if {abs($x - 1) > abs($w - 1)} { set w $x } }
            absmax { if {abs($x) > abs($w)} { set w $x } }
        }
    }
    return $w
}
set ordA {1.8 {0.60 47 1.0 0.99 0.5 0.20} 1.62 {0.55 50 2.0 0.96 -1.2 0.35} 1.98 {0.70 52 0.5 1.03 1.0 0.25}}
set ordB {1.8 {0.70 52 2.0 0.97 -0.5 0.35} 1.62 {0.60 47 0.5 1.04 1.3 0.20} 1.98 {0.55 50 1.0 0.99 1.0 0.25}}
foreach {name figs} [list A $ordA B $ordB] {
    set r [metrics::of_run [synth_run $name $figs]]
    set col {}
    dict for {v f} $figs { set i 0; foreach x $f { dict lappend col $i $x; incr i } }
    set g0max [pick max [dict get $col 2]]
    # Rout's INL of the supply with the largest conductance
    set ip {}; set g {}
    for {set k 0} {$k <= $fs} {incr k} { lappend ip [expr {$k * $lsb}]; lappend g [expr {$g0max * $k * 1e-9}] }
    foreach {m want} [list iref_v [pick min [dict get $col 0]] iref_v_hi [pick max [dict get $col 0]] \
            psrr_dc_db [pick min [dict get $col 1]] psrr_1m_db [expr {[pick min [dict get $col 1]] - 10}] \
            rout_fs_mohm [expr {1e-6 / ($g0max * $fs * 1e-9)}] \
            iref_sens [pick far1 [dict get $col 3]] gain_sys_pct [pick absmax [dict get $col 4]] \
            setup_ns [pick max [dict get $col 5]]] {
        if {![dict exists $r $m]} { puts "FAIL over the supplies ($name): $m missing"; set bad 1; continue }
        near "over the supplies ($name): $m" [dict get $r $m] $want [expr {1e-6 * abs($want)}]
    }
    # Rout's INL: that of the supply with the largest conductance
    foreach v [dict keys $figs] {
        if {[lindex [dict get $figs $v] 2] != $g0max} continue
        set ipv [lmap x $ip {expr {$x * (1 + [lindex [dict get $figs $v] 4] / 100.0)}}]
        near "over the supplies ($name): inl_10k_lsb" [dict get $r inl_10k_lsb] [metrics::inl_into $ipv $g 10000.0] 1e-9
    }
    # the glitch rows from per-supply figures (dyn::over_supplies)
    set sv [dict create]
    set k 0
    foreach {m how} {glitch_diff_pvs absmax glitch_se_pvs absmax glitch_skew_ps min sndr_mid_loss_db max
                     sndr_ct_db min sfdr_ct_db min sndr_ct_loss_db max} {
        set vals [expr {$name eq "A" ? {12.0 -30.0 25.0} : {-25.0 12.0 30.0}}]
        foreach sfx {_1v8 _1v62 _1v98} x $vals { dict set sv $m$sfx $x }
        set o [dyn::over_supplies $sv [file join $work $name]]
        near "over the supplies ($name): $m" [expr {[dict exists $o $m] ? [dict get $o $m] : {}}] [pick $how $vals] 1e-9
    }
}
# a figure written nan or inf by ngspice: the row it feeds is missing (the
# checker fails it), never a Tcl error, never a value
set dir [synth_run N $ordA]
set t [ix::slurp $dir/ngspice.log]
regsub -line {^(@@ psrr_dc_1\.62) \S+$} $t {\1 nan} t
regsub -line {^(@@raw dc 1\.98 7) \S+} $t {\1 inf} t
ix::spit $dir/ngspice.log $t
if {[catch {metrics::of_run $dir} r]} {
    puts "FAIL nan/inf in the log: $r"; set bad 1
} else {
    foreach m {psrr_dc_db lsb_ua_1v98 gain_sys_pct} {
        if {[dict exists $r $m]} { puts "FAIL nan/inf in the log: $m = [dict get $r $m], want missing"; set bad 1 }
    }
    if {![dict exists $r lsb_ua_1v62]} { puts "FAIL nan/inf in the log: lsb_ua_1v62 missing too"; set bad 1 }
}
if {$bad} { exit 1 }
puts "PASS metrics: linearity, planted DNL step, ideal SNDR, RC settling; worst over the supplies (pin voltage, PSRR, Rout and its INL, IREF sensitivity, gain error, set-up, glitch and record rows) in two orders; nan/inf figures left missing"
