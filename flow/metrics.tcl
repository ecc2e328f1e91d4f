# flow/metrics.tcl -- figures of merit from one ngspice run's output.
# Inputs: the run log (lines "@@raw dc ..." and "@@ name value") and the
# transient waveform tr_wave.txt.  Output: a dict metric -> value.
# Nothing here invents a value: a missing input leaves the metric out and
# the checker reports it as missing (FAIL).
source [file join [file dirname [info script]] stimulus.tcl]

namespace eval metrics {
    variable Rload 2000.0
    variable Iref 10e-6
}

# ---- DC transfer -------------------------------------------------------
# raw: dict vsup -> list of {code ip in idd}
proc metrics::parse_log {log} {
    set raw [dict create]; set scalars [dict create]
    foreach line [split $log \n] {
        if {[regexp {^@@raw dc (\S+) (\d+) (\S+) (\S+) (\S+)} $line -> v k ip in idd]} {
            # the bench prints currents in nA
            dict lappend raw $v [list $k [expr {$ip * 1e-9}] [expr {$in * 1e-9}] [expr {$idd * 1e-9}]]
        } elseif {[regexp {^@@ ([\w.]+) (\S+)\s*$} $line -> name val]} {
            if {[string is double -strict $val]} { dict set scalars $name $val }
        }
    }
    return [list $raw $scalars]
}

# Per-code currents of one supply, sorted by code; error if incomplete.
proc metrics::codes_of {raw vsup} {
    if {![dict exists $raw $vsup]} { return {} }
    set rows [lsort -integer -index 0 [dict get $raw $vsup]]
    if {[llength $rows] != 32} { return {} }
    return $rows
}

# Linearity of one current vector I(0..31): endpoint fit.
proc metrics::linearity {ivec} {
    set i0 [lindex $ivec 0]; set i31 [lindex $ivec 31]
    set lsb [expr {($i31 - $i0) / 31.0}]
    set dnl {}; set inl {}
    for {set k 0} {$k < 32} {incr k} {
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

proc metrics::dc {raw} {
    variable Iref
    set out [dict create]
    foreach {vsup suf} {1.8 {} 1.62 _1v62 1.98 _1v98} {
        set rows [metrics::codes_of $raw $vsup]
        if {$rows eq {}} continue
        set ip {}; set idd {}
        foreach r $rows { lappend ip [lindex $r 1]; lappend idd [lindex $r 3] }
        set lin [metrics::linearity $ip]
        set lsb [dict get $lin lsb]
        dict set out lsb_ua$suf [expr {$lsb * 1e6}]
        dict set out fs_ua$suf [expr {[lindex $ip 31] * 1e6}]
        dict set out dnl_lsb$suf [metrics::maxabs [dict get $lin dnl]]
        dict set out inl_lsb$suf [metrics::maxabs [dict get $lin inl]]
        if {$suf eq {}} {
            dict set out dnl_worst_step [expr {[metrics::argmaxabs [dict get $lin dnl]] + 1}]
            dict set out offset_lsb [expr {[lindex $ip 0] / $lsb}]
            dict set out gain_err_pct [expr {([lindex $ip 31] - [lindex $ip 0] - 31 * $Iref) / (31 * $Iref) * 100}]
            dict set out idd_ma [expr {[tcl::mathfunc::max {*}$idd] * 1e3}]
        }
    }
    return $out
}

# ---- transient -----------------------------------------------------------
# wrdata columns: t v(outp) t v(outn) t i(vdd)
proc metrics::read_wave {path} {
    set t {}; set p {}; set n {}
    set f [open $path]
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 4 || ![string is double -strict [lindex $w 0]]} continue
        lappend t [lindex $w 0]; lappend p [lindex $w 1]; lappend n [lindex $w 3]
    }
    close $f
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

# glitch area: integral of the part of y outside the band [vi, vf] (the
# monotonic path between old and new value) over one period, in V*s
proc metrics::glitch_area {t y t0 T vi vf} {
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

# Record samples: differential voltage 1 ns before each update
proc metrics::record {t p n} {
    set T $stim::T; set rs [stim::record_start]; set x {}
    for {set i 0} {$i < $stim::N} {incr i} {
        set ts [expr {($rs + $i + 1) * $T - 1e-9}]
        lappend x [expr {[metrics::interp $t $p $ts] - [metrics::interp $t $n $ts]}]
    }
    return $x
}

proc metrics::tran {wavefile raw} {
    variable Rload
    set out [dict create]
    if {![file exists $wavefile]} { return $out }
    lassign [metrics::read_wave $wavefile] t p n
    if {[llength $t] < 100} { return $out }
    set rows [metrics::codes_of $raw 1.8]
    if {$rows eq {}} { return $out }
    # DC targets of each code on each output, and the LSB in volts
    set vp {}; set vn {}
    foreach r $rows { lappend vp [expr {[lindex $r 1] * $Rload}]; lappend vn [expr {[lindex $r 2] * $Rload}] }
    set vlsb [expr {([lindex $vp 31] - [lindex $vp 0]) / 31.0}]
    set codes [stim::codes]; set T $stim::T
    set worst 0.0; set gl 0.0
    foreach s $stim::settle_steps {
        lassign $s idx name
        set t0 [expr {$idx * $T}]
        set cnew [lindex $codes $idx]; set cold [lindex $codes [expr {$idx - 1}]]
        set ts 0.0
        foreach y [list $p $n] tv [list $vp $vn] {
            set st [metrics::settle_time $t $y $t0 $T [lindex $tv $cnew] [expr {0.5 * $vlsb}]]
            set ts [expr {max($ts, $st)}]
            if {$name in {15to16 16to15}} {
                set g [metrics::glitch_area $t $y $t0 $T [lindex $tv $cold] [lindex $tv $cnew]]
                set gl [expr {max($gl, $g)}]
            }
        }
        dict set out settle_${name}_ns [expr {$ts * 1e9}]
        set worst [expr {max($worst, $ts)}]
    }
    dict set out settle_ns [expr {$worst * 1e9}]
    dict set out glitch_pvs [expr {$gl * 1e12}]
    set x [metrics::record $t $p $n]
    set r [metrics::sndr_sfdr $x $stim::M]
    if {$r ne {}} {
        dict set out sndr_db [lindex $r 0]
        dict set out sfdr_db [lindex $r 1]
    }
    return $out
}

# All metrics of one run directory (log + waveform)
proc metrics::of_run {dir} {
    set logf [file join $dir ngspice.log]
    if {![file exists $logf]} { return {} }
    set f [open $logf]; set log [read $f]; close $f
    lassign [metrics::parse_log $log] raw scalars
    set out [metrics::dc $raw]
    set out [dict merge $out [metrics::tran [file join $dir tr_wave.txt] $raw]]
    foreach {k from} {compliance_v compliance_v_1.8 compliance_v_1v62 compliance_v_1.62
                      idd_tran_avg_ma idd_tran_avg_ma} {
        if {[dict exists $scalars $from]} { dict set out $k [dict get $scalars $from] }
    }
    return $out
}
