# flow/char/metrics.tcl -- figures of merit from one ngspice run's output.
# Inputs: the run log (lines "@@raw dc ..." and "@@ name value") and the
# transient waveform tr_wave.txt.  Output: a dict metric -> value.
# Nothing here invents a value: a missing input leaves the metric out and
# the checker reports it as missing (FAIL).
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] stimulus.tcl]
source [file join [file dirname [info script]] dynamic.tcl]

namespace eval metrics {
    variable Rload 2000.0
    # the supplies every DC bench runs at, and their metric suffixes
    variable supplies {1.8 {} 1.62 _1v62 1.98 _1v98}
    # load for the Rout-caused INL figure (bench/rout.spice)
    variable Rl_inl 10000.0
}

# ---- DC transfer -------------------------------------------------------
# raw: dict vsup -> list of {code ip in idd}
# A value that is not a finite number (ngspice's nan or inf, a garbled
# field) is left out: the code's supply then lacks a code (codes_of gives
# no transfer), a scalar is missing, and the checker fails what it feeds.
proc metrics::parse_log {log} {
    set raw [dict create]; set scalars [dict create]
    foreach line [split $log \n] {
        if {[regexp {^@@raw dc (\S+) (\d+) (\S+) (\S+) (\S+)} $line -> v k ip in idd]} {
            if {![ix::finite $ip] || ![ix::finite $in] || ![ix::finite $idd]} continue
            # the bench prints currents in nA
            dict lappend raw $v [list $k [expr {$ip * 1e-9}] [expr {$in * 1e-9}] [expr {$idd * 1e-9}]]
        } elseif {[regexp {^@@ ([\w.]+) (\S+)\s*$} $line -> name val]} {
            if {[ix::finite $val]} { dict set scalars $name $val }
        }
    }
    return [list $raw $scalars]
}

# Per-code currents of one supply, sorted by code; error if incomplete.
proc metrics::codes_of {raw vsup} {
    if {![dict exists $raw $vsup]} { return {} }
    set rows [lsort -integer -index 0 [dict get $raw $vsup]]
    if {[llength $rows] != [ix::b ncodes]} { return {} }
    return $rows
}

# Linearity of one current vector I(0..M), any number of codes: endpoint fit.
proc metrics::linearity {ivec} {
    set M [expr {[llength $ivec] - 1}]
    set i0 [lindex $ivec 0]; set iM [lindex $ivec $M]
    set lsb [expr {($iM - $i0) / double($M)}]
    set dnl {}; set inl {}
    for {set k 0} {$k <= $M} {incr k} {
        lappend inl [expr {([lindex $ivec $k] - $i0) / $lsb - $k}]
        if {$k > 0} {
            lappend dnl [expr {([lindex $ivec $k] - [lindex $ivec [expr {$k-1}]]) / $lsb - 1}]
        }
    }
    return [dict create lsb $lsb dnl $dnl inl $inl]
}

proc metrics::maxabs {l} { set m 0.0; foreach x $l { set m [expr {max($m, abs($x))}] }; return $m }
proc metrics::argmaxabs {l} {
    set m -1.0; set at 0; set i 0
    foreach x $l { if {abs($x) > $m} { set m [expr {abs($x)}]; set at $i }; incr i }
    return $at
}

# DC figures of one transfer: ip = I(OUTP) per code 0..M, idd = supply
# current per code (A). The one definition of these figures, shared by the
# corner characterisation (metrics::dc) and the Monte Carlo (per run).
proc metrics::dc_one {ip idd} {
    set M [expr {[llength $ip] - 1}]
    set lin [metrics::linearity $ip]
    set lsb [dict get $lin lsb]
    set out [dict create]
    dict set out lsb_ua [expr {$lsb * 1e6}]
    dict set out fs_ua [expr {[lindex $ip $M] * 1e6}]
    dict set out dnl_lsb [metrics::maxabs [dict get $lin dnl]]
    dict set out inl_lsb [metrics::maxabs [dict get $lin inl]]
    dict set out dnl_worst_step [expr {[metrics::argmaxabs [dict get $lin dnl]] + 1}]
    dict set out offset_lsb [expr {[lindex $ip 0] / $lsb}]
    # gain error against the block's nominal LSB (IREF for ixsteer, IREF/2
    # for ixsteer6)
    dict set out gain_err_pct [expr {([lindex $ip $M] - [lindex $ip 0] - $M * [ix::b lsb]) / ($M * [ix::b lsb]) * 100}]
    # a clocked block's staircase reads I(VDD) in a transient, where the
    # supply current after each clock edge has not died away (and the
    # trapezoidal rule rings on it): no DC supply figure; its row is the
    # average with the clock running (idd_tran_avg_ma)
    if {[ix::b clock] eq ""} { dict set out idd_ma [expr {[tcl::mathfunc::max {*}$idd] * 1e3}] }
    return $out
}

proc metrics::dc {raw} {
    set out [dict create]
    foreach {vsup suf} {1.8 {} 1.62 _1v62 1.98 _1v98} {
        set rows [metrics::codes_of $raw $vsup]
        if {$rows eq {}} continue
        set ip {}; set idd {}
        foreach r $rows { lappend ip [lindex $r 1]; lappend idd [lindex $r 3] }
        set one [metrics::dc_one $ip $idd]
        foreach k {lsb_ua fs_ua dnl_lsb inl_lsb} { dict set out $k$suf [dict get $one $k] }
        if {$suf eq {}} {
            foreach k {dnl_worst_step offset_lsb gain_err_pct idd_ma} { if {[dict exists $one $k]} { dict set out $k [dict get $one $k] } }
        }
    }
    return $out
}

# ---- transient -----------------------------------------------------------
# wrdata columns: t v(outp) t v(outn) t i(vdd)
# a sample that is not a finite number (nan, inf) voids the waveform (no
# samples returned: its figures stay missing, the checker fails them)
proc metrics::read_wave {path} {
    set t {}; set p {}; set n {}
    set f [open $path]
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 4 || ![string is double -strict [lindex $w 0]]} continue
        lappend t [lindex $w 0]; lappend p [lindex $w 1]; lappend n [lindex $w 3]
    }
    close $f
    # one sum per column: a nan or inf sample leaves it not finite
    foreach col [list $t $p $n] {
        if {[catch {tcl::mathop::+ 0.0 {*}$col} sum] || ![ix::finite $sum]} { return {{} {} {}} }
    }
    return [list $t $p $n]
}

# linear interpolation of y(t) at time x (t ascending)
proc metrics::interp {t y x} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {$x <= [lindex $t 0]} { return [lindex $y 0] }
    if {$x >= [lindex $t $hi]} { return [lindex $y $hi] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]; set t1 [lindex $t $hi]
    if {$t1 == $t0} { return [lindex $y $lo] }
    return [expr {[lindex $y $lo] + ([lindex $y $hi] - [lindex $y $lo]) * ($x - $t0) / ($t1 - $t0)}]
}

# time after t0 at which y last leaves [target-band, target+band] within
# one period; returns T (or more) when it is still outside at the end
proc metrics::settle_time {t y t0 T target band} {
    set last $t0; set i 0
    foreach tt $t yy $y {
        if {$tt < $t0} continue
        if {$tt > $t0 + $T} break
        if {abs($yy - $target) > $band} { set last $tt }
    }
    return [expr {$last - $t0}]
}

# excursion area: integral of the part of y outside the band [vi, vf] (the
# monotonic path between old and new value) over one period, in V*s. Not the
# glitch impulse (that is flow/char/dynamic.tcl's, against the ideal step); used
# by the extractor comparison to show single lobes.
proc metrics::excursion_area {t y t0 T vi vf} {
    set lo [expr {min($vi, $vf)}]; set hi [expr {max($vi, $vf)}]
    set area 0.0; set tp {}; set ep 0.0
    foreach tt $t yy $y {
        if {$tt < $t0} continue
        if {$tt > $t0 + $T} break
        set e [expr {$yy > $hi ? $yy - $hi : ($yy < $lo ? $lo - $yy : 0.0)}]
        if {$tp ne {}} { set area [expr {$area + 0.5 * ($e + $ep) * ($tt - $tp)}] }
        set tp $tt; set ep $e
    }
    return $area
}

# DFT of a real record: list of power per bin 0..N/2
proc metrics::power_spectrum {x} {
    set N [llength $x]; set pi [expr {acos(-1)}]
    set mean [expr {[tcl::mathop::+ {*}$x] / double($N)}]
    set P {}
    for {set k 0} {$k <= $N / 2} {incr k} {
        set re 0.0; set im 0.0; set n 0
        foreach v $x {
            set a [expr {2 * $pi * $k * $n / $N}]
            set re [expr {$re + ($v - $mean) * cos($a)}]
            set im [expr {$im - ($v - $mean) * sin($a)}]
            incr n
        }
        lappend P [expr {$re * $re + $im * $im}]
    }
    return $P
}

# SNDR and SFDR (dB) with the signal in bin M, DC excluded
proc metrics::sndr_sfdr {x M} {
    set P [metrics::power_spectrum $x]
    set sig [lindex $P $M]; set nd 0.0; set spur 0.0
    for {set k 1} {$k < [llength $P]} {incr k} {
        if {$k == $M} continue
        set nd [expr {$nd + [lindex $P $k]}]
        set spur [expr {max($spur, [lindex $P $k])}]
    }
    if {$nd <= 0 || $spur <= 0} { return {} }
    return [list [expr {10 * log10($sig / $nd)}] [expr {10 * log10($sig / $spur)}]]
}

# ideal figures of the quantised record itself (what a perfect DAC gives)
proc metrics::ideal_sndr_sfdr {} { return [metrics::sndr_sfdr [stim::sine_codes] $stim::M] }

# Record samples: differential voltage 1 ns before each update (the
# clock edge of a clocked block)
proc metrics::record {t p n} {
    set T $stim::T; set rs [stim::record_start]; set x {}
    for {set i 0} {$i < $stim::N} {incr i} {
        set ts [expr {[stim::tu [expr {$rs + $i + 1}]] - 1e-9}]
        lappend x [expr {[metrics::interp $t $p $ts] - [metrics::interp $t $n $ts]}]
    }
    return $x
}

# settling, SNDR and SFDR of the waveform at one supply (the DC targets of
# the same supply); metric names carry the supply suffix (1.8 V: none)
# parts: what the run covers at this supply (stim::parts); the record's
# figures are computed only where the record is part of the run and the
# waveform reaches its end (else they stay missing: the checker fails them)
proc metrics::tran {wavefile raw {vsup 1.8} {sfx {}} {parts {spec record}}} {
    set fs [ix::b fscode]
    variable Rload
    set out [dict create]
    if {![file exists $wavefile]} { return $out }
    lassign [metrics::read_wave $wavefile] t p n
    if {[llength $t] < 100} { return $out }
    set rows [metrics::codes_of $raw $vsup]
    if {$rows eq {}} { return $out }
    # DC targets of each code on each output, and the LSB in volts
    set vp {}; set vn {}
    foreach r $rows { lappend vp [expr {[lindex $r 1] * $Rload}]; lappend vn [expr {[lindex $r 2] * $Rload}] }
    set vlsb [expr {([lindex $vp $fs] - [lindex $vp 0]) / double($fs)}]
    set codes [stim::codes]; set T $stim::T
    set worst 0.0
    foreach s $stim::settle_steps {
        lassign $s idx name
        set t0 [stim::tu $idx]
        set cnew [lindex $codes $idx]
        set ts 0.0
        foreach y [list $p $n] tv [list $vp $vn] {
            set st [metrics::settle_time $t $y $t0 $T [lindex $tv $cnew] [expr {0.5 * $vlsb}]]
            set ts [expr {max($ts, $st)}]
        }
        dict set out settle_${name}_ns$sfx [expr {$ts * 1e9}]
        set worst [expr {max($worst, $ts)}]
    }
    dict set out settle_ns$sfx [expr {$worst * 1e9}]
    if {"record" ni $parts || [lindex $t end] < [stim::stop_time record] - 1e-12} { return $out }
    set x [metrics::record $t $p $n]
    set r [metrics::sndr_sfdr $x $stim::M]
    if {$r ne {}} {
        dict set out sndr_db$sfx [lindex $r 0]
        dict set out sfdr_db$sfx [lindex $r 1]
    }
    return $out
}

# ---- IREF interface and the designer's rows (hand analysis section 12) ---
# raw lines of bench/iref.spice, rout.spice, iref_sens.spice:
#   @@raw sink <vdd> <code> <I(OUTP) nA> <V(IREF)> <I(sink) nA>
#   @@raw rout <vdd> <code> <G_out nS>
#   @@raw sens <vdd> <iref uA> <code> <I(OUTP) nA>
# returns dict kind -> list of fields (strings as printed)
proc metrics::parse_extra {log} {
    set x [dict create sink {} rout {} sens {}]
    foreach line [split $log \n] {
        if {[regexp {^@@raw (sink|rout|sens) (.*)$} $line -> kind rest]} {
            set f [regexp -all -inline {\S+} $rest]
            set ok 1
            foreach v $f { if {![ix::finite $v]} { set ok 0 } }
            if {$ok} { dict lappend x $kind $f }
        }
    }
    return $x
}

# number-keyed lookup: first row of rows whose leading fields equal key
proc metrics::find_row {rows key} {
    set n [llength $key]
    foreach r $rows {
        set hit 1
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $r $i] != [lindex $key $i]} { set hit 0; break }
        }
        if {$hit} { return [lrange $r $n end] }
    }
    return {}
}

# endpoint INL (max |x|, LSB) of the OUTP currents into a load Rl, from the
# currents into the bench's load (ip, A) and the output conductance G (S)
# at that operating point: Norton I_N = I (1 + Rload G), I_L = I_N / (1 + Rl G)
proc metrics::inl_into {ip g Rl} {
    variable Rload
    set il {}
    foreach i $ip gg $g { lappend il [expr {$i * (1 + $Rload * $gg) / (1 + $Rl * $gg)}] }
    return [metrics::maxabs [dict get [metrics::linearity $il] inl]]
}

proc metrics::iface {raw scalars x} {
    set fs [ix::b fscode]
    variable supplies; variable Rl_inl
    set out [dict create]
    # pin voltage with the contract's 10 uA: lowest and highest over supplies
    set vi {}
    foreach {v sfx} $supplies {
        if {[dict exists $scalars iref_v_$v]} { lappend vi [dict get $scalars iref_v_$v] }
    }
    if {[llength $vi] == 3} {
        dict set out iref_v [tcl::mathfunc::min {*}$vi]
        dict set out iref_v_hi [tcl::mathfunc::max {*}$vi]
    }
    # LSB and full scale with the transistor sink
    foreach {v sfx} $supplies {
        set r0 [metrics::find_row [dict get $x sink] [list $v 0]]
        set r31 [metrics::find_row [dict get $x sink] [list $v $fs]]
        if {$r0 eq {} || $r31 eq {}} continue
        set i0 [expr {[lindex $r0 0] * 1e-9}]; set i31 [expr {[lindex $r31 0] * 1e-9}]
        dict set out lsb_sink_ua$sfx [expr {($i31 - $i0) / double($fs) * 1e6}]
        dict set out fs_sink_ua$sfx [expr {$i31 * 1e6}]
        dict set out isink_ua$sfx [expr {[lindex $r31 2] * 1e-3}]
        dict set out iref_sink_v$sfx [lindex $r31 1]
    }
    # PSRR: worst of the three supplies
    foreach f {dc 1m} {
        set p {}
        foreach {v sfx} $supplies {
            if {[dict exists $scalars psrr_${f}_$v]} { lappend p [dict get $scalars psrr_${f}_$v] }
        }
        if {[llength $p] == 3} { dict set out psrr_${f}_db [tcl::mathfunc::min {*}$p] }
    }
    # output resistance at full scale (lowest over supplies) and the INL
    # that Rout causes into 10 kOhm (highest over supplies)
    set rfs {}; set inl {}
    foreach {v sfx} $supplies {
        set rows [metrics::codes_of $raw $v]
        if {$rows eq {}} continue
        set ip {}; set g {}
        foreach r $rows {
            set gr [metrics::find_row [dict get $x rout] [list $v [lindex $r 0]]]
            if {$gr eq {}} break
            lappend ip [lindex $r 1]; lappend g [expr {[lindex $gr 0] * 1e-9}]
        }
        if {[llength $g] != [ix::b ncodes]} continue
        if {[lindex $g $fs] <= 0} continue
        lappend rfs [expr {1e-6 / [lindex $g $fs]}]
        lappend inl [metrics::inl_into $ip $g $Rl_inl]
        if {$sfx ne {}} {
            dict set out rout_fs_mohm$sfx [lindex $rfs end]
            dict set out inl_10k_lsb$sfx [lindex $inl end]
        }
    }
    if {[llength $rfs] == 3} {
        dict set out rout_fs_mohm [tcl::mathfunc::min {*}$rfs]
        dict set out inl_10k_lsb [tcl::mathfunc::max {*}$inl]
    }
    # LSB sensitivity to IREF: S = (dLSB/LSB) / (dIREF/IREF) between 9 and
    # 11 uA around 10 uA; the value farthest from 1 over the supplies
    set ss {}
    foreach {v sfx} $supplies {
        set lsb {}
        foreach ir {9 10 11} {
            set a [metrics::find_row [dict get $x sens] [list $v $ir 0]]
            set b [metrics::find_row [dict get $x sens] [list $v $ir $fs]]
            if {$a eq {} || $b eq {}} break
            lappend lsb [expr {([lindex $b 0] - [lindex $a 0]) / double($fs)}]
        }
        if {[llength $lsb] != 3} continue
        lassign $lsb l9 l10 l11
        set s [expr {(($l11 - $l9) / $l10) / (2.0 / 10.0)}]
        if {$sfx ne {}} { dict set out iref_sens$sfx $s }
        lappend ss $s
    }
    if {[llength $ss] == 3} {
        set w [lindex $ss 0]
        foreach s $ss { if {abs($s - 1) > abs($w - 1)} { set w $s } }
        dict set out iref_sens $w
    }
    # systematic gain error at each supply (the unit's Vds moves with VDD,
    # the reference's follows it through the replica switch): worst |x|
    set ge {}
    foreach {v sfx} $supplies {
        set rows [metrics::codes_of $raw $v]
        if {$rows eq {}} continue
        set i0 [lindex $rows 0 1]; set i31 [lindex $rows $fs 1]
        set e [expr {($i31 - $i0 - $fs * [ix::b lsb]) / ($fs * [ix::b lsb]) * 100}]
        if {$sfx ne {}} { dict set out gain_err_pct$sfx $e }
        lappend ge $e
    }
    if {[llength $ge] == 3} {
        set w [lindex $ge 0]
        foreach e $ge { if {abs($e) > abs($w)} { set w $e } }
        dict set out gain_sys_pct $w
    }
    return $out
}

# All metrics of one run directory (log + waveform)
# the parts of the transient sequence that the run in dir covers at
# supply v: from the form the deck was written for (flow/char/deck.tcl
# writes dir/form); a run without it is held to the full form
proc metrics::run_parts {dir v} {
    set f [file join $dir form]
    set form [expr {[file exists $f] ? [string trim [ix::slurp $f]] : "full"}]
    return [stim::parts $form $v]
}

proc metrics::of_run {dir} {
    set logf [file join $dir ngspice.log]
    if {![file exists $logf]} { return {} }
    set f [open $logf]; set log [read $f]; close $f
    lassign [metrics::parse_log $log] raw scalars
    set out [metrics::dc $raw]
    foreach {v sfx wf} {1.8 {} tr_wave.txt 1.62 _1v62 tr_wave_1v62.txt 1.98 _1v98 tr_wave_1v98.txt} {
        set out [dict merge $out [metrics::tran [file join $dir $wf] $raw $v $sfx [metrics::run_parts $dir $v]]]
    }
    # glitch impulse, mid-period and continuous-time SNDR (flow/char/dynamic.tcl)
    set out [dict merge $out [dyn::of_run $dir]]
    set out [dict merge $out [metrics::iface $raw $scalars [metrics::parse_extra $log]]]
    # set-up and hold of a clocked block: the worst of the bits measured
    foreach kind {setup hold} {
        set v [lmap k [dict keys $scalars ${kind}_d*] {dict get $scalars $k}]
        if {[llength $v]} { dict set out ${kind}_ns [tcl::mathfunc::max {*}$v] }
    }
    foreach {k from} {compliance_v compliance_v_1.8 compliance_v_1v62 compliance_v_1.62
                      idd_tran_avg_ma idd_tran_avg_ma} {
        if {[dict exists $scalars $from]} { dict set out $k [dict get $scalars $from] }
    }
    return $out
}
