# blocks/ixsteer6/hand/char_tt.tcl -- stand-alone quick characterisation of
# the whole ixsteer6 block (transistor level, blocks/ixsteer6/netlist/
# ixsteer6.spice) at tt 27 C, VDD 1.8 V, IREF an ideal 10 uA sink, each
# output into 2 kOhm || 1 pF (ideal sources and loads: bench only).
# Not the shared flow: it writes its own decks (the flow's fixture has no
# CLK pin and 32 codes; docs/ixsteer6_hand_analysis.md section 13 lists
# what the flow must learn).
#
# Timing of every deck: update n of the code starts at n T; the data pins
# move then (200 ps edges, bit k delayed by k x 30 ps: a skewed bus), and
# CLK rises at n T + T/2 (200 ps edges, 50 % duty), half a period of setup.
# The output for code n is valid from that CLK edge to the next one.
#
#   dc      DC transfer as a slow clocked staircase: codes 0..63, one per
#           period of T = 40 ns (CLK 25 MHz), each sampled 1 ns before the
#           next CLK edge (~19 tau after its own: the staircase steps are
#           1 LSB, the residual is < 1e-6 LSB). Three decks (codes 0..21,
#           21..42, 42..63, each with a lead-in period; code 21 and 42 are
#           measured twice and must agree). OUTP and OUTN currents through
#           0 V ammeters in the load returns. LSB = (I63 - I0)/63 on OUTP,
#           FS = I63, DNL/INL endpoint fit.
#   step    at 50 MS/s (T = 20 ns): 0 0 63 0 (full scale up/down), the major
#           carry 31 32 31 and every segment boundary 8k-1 <-> 8k. Settling
#           from the CLK edge (50 %) to +-0.5 LSB on each output (LSB from
#           the 0 -> 63 levels). Glitch impulse at each carry, differential:
#           G = integral over the period of (v - v_ideal) dt, v_ideal the
#           single-pole response old + (new - old)(1 - exp(-(t - t0 - td)/tau))
#           with tau and td fitted on the full-scale step of the same
#           direction (log-linear fit of the tail between 50 % and 2 %); the
#           fit is NOT made on the carry step itself, where a tail fit
#           would swallow the glitch's net charge into the delay.
#   sndr    at 50 MS/s: 2 lead-in + 64 codes of round(31.5 + 31.5 sin(2 pi 3 n/64)),
#           differential output sampled 1 ns before each CLK edge, coherent
#           DFT; average VDD current over the record (clock and sine running).
#   ixsteer the 5-bit ixsteer (netlist/ixsteer.spice) under the same data
#           edges (200 ps, no skew: its best case), codes 0 0 31 0 15 16 15:
#           its major-carry glitch by the same definition, for the "half of
#           ixsteer's" row.
# Options: -parts {dc step sndr ixsteer} -variant design|nopad|nobinff
# (planted faults of the glitch figure, see ch::top) -out DIR (default
# build/ixsteer6/char).
# At most 3 ngspice at once (flow/jobs.tcl: .spiceinit num_threads=1).
# Prints one table; a crashed run or a missing figure is a FAIL (exit 1).
source [file join [file dirname [info script]] .. .. .. flow jobs.tcl]
source [file join [file dirname [info script]] ix6lib.tcl]
set usage "tclsh blocks/ixsteer6/hand/char_tt.tcl ?-parts {dc step sndr ixsteer}? ?-variant design|nopad|nobinff? ?-out DIR?"
set o [ix::opts [list -parts {dc step sndr ixsteer} -variant design -out [file join $ix::root build ixsteer6 char]] $usage]
foreach p [dict get $o -parts] { if {$p ni {dc step sndr ixsteer}} { ix::usage $usage "no part '$p'" } }
if {[dict get $o -variant] ni {design nopad nobinff}} { ix::usage $usage "no variant '[dict get $o -variant]'" }
ix::need ngspice
set lib [ix::models]
set net [file normalize [file join [file dirname [info script]] .. netlist]]
set out [file normalize [dict get $o -out]]
namespace eval ch {
    variable vdd 1.8
    variable edge 200e-12
    variable skew 30e-12
    variable RL 2000.0
}

# ---- stimulus --------------------------------------------------------------
# PWL of bit b for a code list, period T, bit skew
proc ch::pwl {codes b T skew {off 0}} {
    variable vdd; variable edge
    set prev [expr {([lindex $codes 0] >> $b) & 1}]
    set pts [list 0 [expr {$prev * $vdd}]]
    for {set i 1} {$i < [llength $codes]} {incr i} {
        set bit [expr {([lindex $codes $i] >> $b) & 1}]
        if {$bit != $prev} {
            set t0 [expr {$i * $T + $off + $b * $skew}]
            lappend pts [format %.5e $t0] [expr {$prev * $vdd}] [format %.5e [expr {$t0 + $edge}]] [expr {$bit * $vdd}]
            set prev $bit
        }
    }
    return "pwl([join $pts { }])"
}
# CLK rises at n T + T/2 (its 50 % point 100 ps later)
proc ch::clk {T} {
    variable vdd; variable edge
    return "pulse(0 $vdd [format %.5e [expr {$T / 2}]] $edge $edge [format %.5e [expr {$T / 2 - $edge}]] [format %.5e $T])"
}
proc ch::t_edge {n T} { variable edge; return [expr {$n * $T + $T / 2 + $edge / 2}] }

# ---- decks --------------------------------------------------------------------
# planted faults of the glitch/settling figures, as text patches of a copy
# of the netlist set in build/:
#   nopad    the binary lines' load pads removed (XPB lines): the binary
#            lines switch earlier than the unary ones
#   nobinff  the binary lines B0..B2 not retimed: the decoder output drives
#            them through two inverters instead of a flip-flop, so the
#            binary segment follows the data pins, not the clock
proc ch::top {variant dir} {
    global net
    if {$variant eq "design"} { return [file join $net ixsteer6.spice] }
    foreach f [glob [file join $net *.spice]] {
        set text [ix::slurp $f]; set keep {}
        foreach l [split $text \n] {
            if {$variant eq "nopad" && [regexp {^XPB} $l]} continue
            if {$variant eq "nobinff" && [regexp {^XFB(\d) VDD VSS CK DB\d B\d ixsteer6_dff} $l -> k]} {
                lappend keep "XFB${k}a VDD VSS DB$k NB$k ixsteer6_inv" "XFB${k}b VDD VSS NB$k B$k ixsteer6_inv2"
                continue
            }
            lappend keep $l
        }
        ix::spit [file join $dir nl [file tail $f]] [join $keep \n]
    }
    return [file join $dir nl ixsteer6.spice]
}
proc ch::deck6 {codes T tmax top} {
    global lib
    variable skew; variable RL
    set d "* ixsteer6 quick characterisation deck -- written by blocks/ixsteer6/hand/char_tt.tcl\n"
    append d ".lib $lib tt\n.temp 27\n.options klu\n.include $top\n"
    append d "vvdd vdd 0 $ch::vdd\niiref iref 0 10u\nvclk clk 0 [ch::clk $T]\n"
    for {set b 0} {$b < 6} {incr b} { append d "vd$b d$b 0 [ch::pwl $codes $b $T $skew]\n" }
    append d "Xdut vdd 0 iref clk d0 d1 d2 d3 d4 d5 outp outn ixsteer6\n"
    append d "Rp outp ap $RL\nvap ap 0 0\nCp outp 0 1p\nRn outn an $RL\nvan an 0 0\nCn outn 0 1p\n"
    append d ".control\ntran 10p [format %.5e [expr {[llength $codes] * $T}]] 0 $tmax\n"
    append d "wrdata wave.txt v(outp) v(outn) i(vvdd) i(vap) i(van)\necho \"@@end\"\n.endc\n.end\n"
    return $d
}
proc ch::deck5 {codes T tmax} {
    global lib
    variable RL
    set d "* ixsteer reference deck -- written by blocks/ixsteer6/hand/char_tt.tcl\n"
    append d ".lib $lib tt\n.temp 27\n.options klu\n.include [file join $ix::root netlist ixsteer.spice]\n"
    append d "vvdd vdd 0 $ch::vdd\niiref iref 0 10u\n"
    # the data edges at the times of ixsteer6's CLK edges (code n from
    # n T + T/2), no skew
    for {set b 0} {$b < 5} {incr b} { append d "vd$b d$b 0 [ch::pwl $codes $b $T 0 [expr {$T / 2}]]\n" }
    append d "Xdut vdd 0 iref d0 d1 d2 d3 d4 outp outn ixsteer\n"
    append d "Rp outp ap $RL\nvap ap 0 0\nCp outp 0 1p\nRn outn an $RL\nvan an 0 0\nCn outn 0 1p\n"
    append d ".control\ntran 10p [format %.5e [expr {[llength $codes] * $T + $T / 2}]] 0 $tmax\n"
    append d "wrdata wave.txt v(outp) v(outn) i(vvdd) i(vap) i(van)\necho \"@@end\"\n.endc\n.end\n"
    return $d
}

# ---- waveform -------------------------------------------------------------------
# wrdata: t v t v ... (5 vectors) -> list of columns t vp vn idd iap ian
proc ch::read_wave {path} {
    set t {}; set p {}; set n {}; set i {}; set a {}; set b {}
    set f [open $path]
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 10 || ![string is double -strict [lindex $w 0]]} continue
        lappend t [lindex $w 0]; lappend p [lindex $w 1]; lappend n [lindex $w 3]
        lappend i [lindex $w 5]; lappend a [lindex $w 7]; lappend b [lindex $w 9]
    }
    close $f
    return [list $t $p $n $i $a $b]
}
proc ch::interp {t y x} {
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
proc ch::avg {t y a b} {
    set s 0.0; set tp {}; set yp 0
    foreach tt $t yy $y {
        if {$tt < $a} continue
        if {$tt > $b} break
        if {$tp ne {}} { set s [expr {$s + 0.5 * ($yy + $yp) * ($tt - $tp)}] }
        set tp $tt; set yp $yy
    }
    return [expr {$s / ($b - $a)}]
}
proc ch::diff {p n} { set d {}; foreach a $p b $n { lappend d [expr {$a - $b}] }; return $d }

# tau and td (after t0) of a step old -> new from its tail (50 % .. 2 %)
proc ch::fit_tail {t y t0 T vold vnew} {
    set xs {}; set ys {}
    foreach tt $t yy $y {
        if {$tt < $t0} continue
        if {$tt > $t0 + $T - 1e-9} break
        set r [expr {($yy - $vnew) / ($vold - $vnew)}]
        if {$r < 0.5 && $r > 0.02} { lappend xs [expr {$tt - $t0}]; lappend ys [expr {log($r)}] }
    }
    if {[llength $xs] < 10} { return {} }
    set n [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $n}]; set my [expr {[tcl::mathop::+ {*}$ys] / $n}]
    set sxy 0.0; set sxx 0.0
    foreach x $xs yv $ys { set sxy [expr {$sxy + ($x - $mx) * ($yv - $my)}]; set sxx [expr {$sxx + ($x - $mx) ** 2}] }
    set b [expr {$sxy / $sxx}]; set a [expr {$my - $b * $mx}]
    # ln r = a + b t: tau = -1/b, r = 1 at t = -a/b
    return [list [expr {-1.0 / $b}] [expr {-$a / $b}]]
}
# glitch impulse (signed) and gross area against the ideal step
proc ch::glitch {t y t0 T vold vnew tau td} {
    set s 0.0; set g 0.0; set tp {}; set ep 0.0
    foreach tt $t yy $y {
        if {$tt < $t0} continue
        if {$tt > $t0 + $T} break
        set x [expr {$tt - $t0 - $td}]
        set vi [expr {$x <= 0 ? $vold : $vnew + ($vold - $vnew) * exp(-$x / $tau)}]
        set e [expr {$yy - $vi}]
        if {$tp ne {}} {
            set s [expr {$s + 0.5 * ($e + $ep) * ($tt - $tp)}]
            set g [expr {$g + 0.5 * (abs($e) + abs($ep)) * ($tt - $tp)}]
        }
        set tp $tt; set ep $e
    }
    return [list $s $g]
}
proc ch::settle {t y t0 T vfin band} {
    set last $t0
    foreach tt $t yy $y {
        if {$tt < $t0} continue
        if {$tt > $t0 + $T - 1e-9} break
        if {abs($yy - $vfin) > $band} { set last $tt }
    }
    return [expr {$last - $t0}]
}

# ---- jobs -----------------------------------------------------------------------
set parts [dict get $o -parts]; set variant [dict get $o -variant]
file mkdir $out
set jobs {}; set meta [dict create]
set Tdc 40e-9; set T 20e-9
if {"dc" in $parts} {
    foreach {name c0 c1} {dc_a 0 21 dc_b 21 42 dc_c 42 63} {
        set codes [list $c0]
        for {set c $c0} {$c <= $c1} {incr c} { lappend codes $c }
        set dir [file join $out $variant $name]; file mkdir $dir
        ix::spit [file join $dir deck.spice] [ch::deck6 $codes $Tdc 200p [ch::top $variant $dir]]
        lappend jobs [list $name $dir]; dict set meta $name $codes
    }
}
# every code held two periods (see step_figs): 0 -> 63 -> 0 full scale, the
# major carry and every segment boundary both ways
set stepcodes {}
foreach c {0 63 0 31 32 31 7 8 7 15 16 15 23 24 23 39 40 39 47 48 47 55 56 55} { lappend stepcodes $c $c }
if {"step" in $parts} {
    set dir [file join $out $variant step]; file mkdir $dir
    ix::spit [file join $dir deck.spice] [ch::deck6 $stepcodes $T 50p [ch::top $variant $dir]]
    lappend jobs [list step $dir]
}
set rec [ix6::sine_codes 63 64 3]
set sndrcodes [concat [lrange $rec end-1 end] $rec]
if {"sndr" in $parts} {
    set dir [file join $out $variant sndr]; file mkdir $dir
    ix::spit [file join $dir deck.spice] [ch::deck6 $sndrcodes $T 100p [ch::top $variant $dir]]
    lappend jobs [list sndr $dir]
}
set x5codes {0 0 31 31 0 0 15 15 16 16 15 15}
if {"ixsteer" in $parts} {
    set dir [file join $out ixsteer]; file mkdir $dir
    ix::spit [file join $dir deck.spice] [ch::deck5 $x5codes $T 50p]
    lappend jobs [list ixsteer $dir]
}
puts "char_tt: [llength $jobs] deck(s), variant $variant, at most 3 ngspice at once"
set res [mcjobs::run $jobs 3]
set bad {}
set waves [dict create]
foreach j $jobs {
    lassign $j name dir
    set log [ix::slurp [file join $dir ngspice.log]]
    set why [ix::log_problems $log [lindex [dict get $res $name] 0]]
    set wf [file join $dir wave.txt]
    if {![llength $why] && ![file exists $wf]} { lappend why "no wave.txt" }
    if {[llength $why]} { lappend bad "$name: [join $why {; }] ($dir/ngspice.log)"; continue }
    dict set waves $name [ch::read_wave $wf]
}
set fig [dict create]
proc put {k v} { dict set ::fig $k $v }

# ---- dc ----------------------------------------------------------------------------
if {"dc" in $parts && [dict exists $waves dc_a] && [dict exists $waves dc_b] && [dict exists $waves dc_c]} {
    set ip [dict create]; set in [dict create]
    foreach name {dc_a dc_b dc_c} {
        lassign [dict get $waves $name] t p n i a b
        set codes [dict get $meta $name]
        for {set k 1} {$k < [llength $codes]} {incr k} {
            # code k is valid from the edge of period k until the edge of k+1
            set ts [expr {[ch::t_edge [expr {$k + 1}] $Tdc] - 1e-9}]
            set c [lindex $codes $k]
            set vp [ch::interp $t $a $ts]; set vn [ch::interp $t $b $ts]
            if {[dict exists $ip $c]} {
                # the same code reached from two histories: agreement to
                # 0.005 LSB (25 nA) shows the staircase samples settled values
                set dd [expr {abs([dict get $ip $c] - $vp)}]
                put twice_${c}_na [expr {$dd * 1e9}]
                if {$dd > 25e-9} { lappend bad "dc: code $c measured twice differs by [format %.1f [expr {$dd * 1e9}]] nA" }
                continue
            }
            dict set ip $c $vp; dict set in $c $vn
        }
    }
    if {[dict size $ip] != 64} { lappend bad "dc: [dict size $ip] codes measured, expected 64" } else {
        set I {}; set N {}
        for {set c 0} {$c < 64} {incr c} { lappend I [dict get $ip $c]; lappend N [dict get $in $c] }
        set lsb [expr {([lindex $I 63] - [lindex $I 0]) / 63.0}]
        set dnl {}; set inl {}
        for {set c 0} {$c < 64} {incr c} {
            lappend inl [expr {([lindex $I $c] - [lindex $I 0]) / $lsb - $c}]
            if {$c} { lappend dnl [expr {([lindex $I $c] - [lindex $I [expr {$c - 1}]]) / $lsb - 1}] }
        }
        set md 0; set mi 0; set wd 0; set wi 0
        foreach x $dnl k [lrange [lsort -integer [dict keys $ip]] 1 end] { if {abs($x) > $md} { set md [expr {abs($x)}]; set wd $k } }
        foreach x $inl k [lsort -integer [dict keys $ip]] { if {abs($x) > $mi} { set mi [expr {abs($x)}]; set wi $k } }
        put lsb_ua [expr {$lsb * 1e6}]
        put fs_ua [expr {[lindex $I 63] * 1e6}]
        put dnl_lsb $md; put dnl_worst_code $wd
        put inl_lsb $mi; put inl_worst_code $wi
        put offset_lsb [expr {[lindex $I 0] / $lsb}]
        # complementary output: OUTP + OUTN = all 63 units at every code
        set sp {}; foreach a $I b $N { lappend sp [expr {$a + $b}] }
        put sum_spread_lsb [expr {([tcl::mathfunc::max {*}$sp] - [tcl::mathfunc::min {*}$sp]) / $lsb}]
        set f [open [file join $out $variant dc_transfer.txt] w]
        puts $f "# code I(OUTP) A  I(OUTN) A  DNL(code-1 -> code) LSB  INL LSB"
        for {set c 0} {$c < 64} {incr c} {
            puts $f [format "%2d %.6e %.6e %8.4f %8.4f" $c [lindex $I $c] [lindex $N $c] [expr {$c ? [lindex $dnl [expr {$c - 1}]] : 0}] [lindex $inl $c]]
        }
        close $f
    }
}

# ---- step: settling and glitch ------------------------------------------------------
# Settling and glitch of every code change in a step record. Each code is
# held two periods, so the levels can be read where they are settled and
# untouched by the next code: just before the data pins move for the next
# change (>= 1.5 periods after the last edge: residual of a 63 LSB step
# e^-14 ~ 1e-5 LSB). A change at index k: the data move at k T + doff,
# the CLK edge (ixsteer: the data edge) is t0 = k T + T/2 + edge/2.
#   settling: from t0, last exit of +-0.5 LSB (single-ended LSB from the
#             full-scale step) on either output, within T - 1 ns
#   glitch:   from the data move (so feedthrough of the data pins and a
#             segment that does not wait for the clock both count) to
#             t0 + T - 1 ns, G = integral of (v - v_ideal) dt on the
#             differential output, v_ideal = old until t0 + td, then
#             new + (old - new) exp(-(t - t0 - td)/tau); tau, td fitted on
#             the full-scale step of the same direction
proc step_figs {w codes T prefix doff} {
    global bad
    lassign $w t p n i a b
    set d [ch::diff $p $n]
    set full [tcl::mathfunc::max {*}$codes]
    set ch {}
    for {set k 1} {$k < [llength $codes]} {incr k} {
        if {[lindex $codes $k] != [lindex $codes [expr {$k - 1}]]} { lappend ch $k }
    }
    lappend ch [llength $codes]
    set lev [dict create]
    set prevk 0
    foreach k $ch {
        if {$k - $prevk < 2} { lappend bad "$prefix: code at index $prevk held less than two periods"; return {} }
        set ts [expr {$k * $T + $doff - 0.1e-9}]
        dict set lev $prevk [list [ch::interp $t $p $ts] [ch::interp $t $n $ts] [ch::interp $t $d $ts]]
        set prevk $k
    }
    set ch [lrange $ch 0 end-1]
    # the level that holds from index k on is dict lev of the change that started it
    set startof {}
    set cur 0
    for {set k 0} {$k < [llength $codes]} {incr k} { if {[dict exists $lev $k]} { set cur $k }; lappend startof $cur }
    proc L {lev startof k j} { return [lindex [dict get $lev [lindex $startof $k]] $j] }
    set iu [lsearch -exact $codes $full]
    set idn [expr {$iu + 2}]
    if {[lindex $codes $idn] != 0} { lappend bad "$prefix: record must go 0 -> full -> 0"; return {} }
    set lsbp [expr {([L $lev $startof $iu 0] - [L $lev $startof [expr {$iu - 1}] 0]) / double($full)}]
    set fits [dict create]
    foreach dir {up down} k [list $iu $idn] {
        set t0 [ch::t_edge $k $T]
        set vo [L $lev $startof [expr {$k - 1}] 2]; set vn [L $lev $startof $k 2]
        set f [ch::fit_tail $t $d $t0 $T $vo $vn]
        if {$f eq {}} { lappend bad "$prefix: tail fit of the full-scale $dir step failed"; return {} }
        dict set fits $dir $f
    }
    set r [dict create lsb_v $lsbp tau_up [lindex [dict get $fits up] 0] td_up [lindex [dict get $fits up] 1] \
        tau_down [lindex [dict get $fits down] 0] td_down [lindex [dict get $fits down] 1]]
    set ws 0; set wg 0; set wgn ""; set rows {}
    foreach k $ch {
        set co [lindex $codes [expr {$k - 1}]]; set cn [lindex $codes $k]
        set t0 [ch::t_edge $k $T]
        set ts 0
        foreach y [list $p $n] j {0 1} {
            set st [ch::settle $t $y $t0 $T [L $lev $startof $k $j] [expr {0.5 * abs($lsbp)}]]
            set ts [expr {max($ts, $st)}]
        }
        set ws [expr {max($ws, $ts)}]
        set vo [L $lev $startof [expr {$k - 1}] 2]; set vn [L $lev $startof $k 2]
        lassign [dict get $fits [expr {$vn > $vo ? "up" : "down"}]] tau td
        set tw [expr {$k * $T + $doff - 0.1e-9}]
        lassign [ch::glitch $t $d $tw [expr {$t0 + $T - 1e-9 - $tw}] $vo $vn $tau [expr {$td + $t0 - $tw}]] g gg
        lappend rows [list $co $cn $ts $g $gg]
        if {abs($cn - $co) == 1 && abs($g) >= abs($wg)} { set wg $g; set wgn "$co->$cn" }
    }
    dict set r settle_ns [expr {$ws * 1e9}]
    dict set r glitch_worst_pvs [expr {$wg * 1e12}]
    dict set r glitch_worst_at $wgn
    dict set r rows $rows
    return $r
}
if {"step" in $parts && [dict exists $waves step]} {
    set s [step_figs [dict get $waves step] $stepcodes $T ixsteer6 0]
    if {$s ne {}} {
        put settle_ns [dict get $s settle_ns]
        put glitch_pvs [dict get $s glitch_worst_pvs]; put glitch_at [dict get $s glitch_worst_at]
        foreach r [dict get $s rows] { lassign $r co cn ts g gg; if {"$co->$cn" in {31->32 32->31}} { put glitch_${co}_${cn}_pvs [expr {$g * 1e12}] } }
        set steprows [dict get $s rows]; set stepfit $s
    }
}
if {"ixsteer" in $parts && [dict exists $waves ixsteer]} {
    set s [step_figs [dict get $waves ixsteer] $x5codes $T ixsteer [expr {$T / 2}]]
    if {$s ne {}} {
        put ixsteer_glitch_pvs [dict get $s glitch_worst_pvs]; put ixsteer_glitch_at [dict get $s glitch_worst_at]
        put ixsteer_settle_ns [dict get $s settle_ns]
        set x5rows [dict get $s rows]; set x5fit $s
    }
}

# ---- sndr, supply current --------------------------------------------------------------
if {"sndr" in $parts && [dict exists $waves sndr]} {
    lassign [dict get $waves sndr] t p n i a b
    set d [ch::diff $p $n]; set x {}
    for {set k 2} {$k < 66} {incr k} { lappend x [ch::interp $t $d [expr {[ch::t_edge [expr {$k + 1}] $T] - 1e-9}]] }
    set r [ix6::sndr $x 3]
    if {$r eq {}} { lappend bad "sndr: no spectrum" } else { put sndr_db [lindex $r 0]; put sfdr_db [lindex $r 1] }
    lassign [ix6::sndr $rec 3] si fi
    put sndr_ideal_db $si
    put idd_avg_ua [expr {-[ch::avg $t $i [ch::t_edge 2 $T] [ch::t_edge 66 $T]] * 1e6}]
}

# ---- report ---------------------------------------------------------------------------------
puts "\nixsteer6 quick characterisation, tt 27 C, 1.8 V, variant $variant"
proc f {k fmt} { if {[dict exists $::fig $k]} { return [format $fmt [dict get $::fig $k]] }; return MISSING }
set want {}
if {"dc" in $parts} {
    puts "  LSB            [f lsb_ua %.4f] uA          (5 uA +-10 %)"
    puts "  full scale     [f fs_ua %.2f] uA          (315 uA +-10 %)"
    puts "  |DNL| max      [f dnl_lsb %.4f] LSB at step to code [f dnl_worst_code %d]   (<= 0.25)"
    puts "  |INL| max      [f inl_lsb %.4f] LSB at code [f inl_worst_code %d]   (<= 0.25)"
    puts "  offset         [f offset_lsb %.2e] LSB; OUTP+OUTN spread over codes [f sum_spread_lsb %.4f] LSB"
    lappend want lsb_ua fs_ua dnl_lsb inl_lsb
}
if {"step" in $parts} {
    puts "  settling       [f settle_ns %.2f] ns from the CLK edge, worst step   (<= 15 ns)"
    if {[info exists stepfit]} {
        puts [format "  fit            tau up/down %.3f / %.3f ns, td up/down %.3f / %.3f ns after the CLK edge" \
            [expr {[dict get $stepfit tau_up] * 1e9}] [expr {[dict get $stepfit tau_down] * 1e9}] [expr {[dict get $stepfit td_up] * 1e9}] [expr {[dict get $stepfit td_down] * 1e9}]]
        puts "  step      settle ns   glitch pV.s (signed, differential)   gross |.| pV.s"
        foreach r $steprows { lassign $r co cn ts g gg; puts [format "  %2d -> %2d   %7.2f     %8.3f                          %8.3f" $co $cn [expr {$ts * 1e9}] [expr {$g * 1e12}] [expr {$gg * 1e12}]] }
    }
    puts "  glitch         [f glitch_pvs %.3f] pV.s worst 1-LSB carry ([f glitch_at %s]); 31->32 [f glitch_31_32_pvs %.3f], 32->31 [f glitch_32_31_pvs %.3f]"
    lappend want settle_ns glitch_pvs
}
if {"ixsteer" in $parts} {
    puts "  ixsteer        glitch [f ixsteer_glitch_pvs %.3f] pV.s ([f ixsteer_glitch_at %s]), same definition and data edges; settling [f ixsteer_settle_ns %.2f] ns"
    if {[info exists x5rows]} { foreach r $x5rows { lassign $r co cn ts g gg; puts [format "    ixsteer %2d -> %2d  settle %.2f ns  glitch %8.3f pV.s  gross %8.3f" $co $cn [expr {$ts * 1e9}] [expr {$g * 1e12}] [expr {$gg * 1e12}]] } }
    lappend want ixsteer_glitch_pvs
}
if {"sndr" in $parts} {
    puts "  SNDR / SFDR    [f sndr_db %.2f] / [f sfdr_db %.2f] dB (ideal record [f sndr_ideal_db %.2f] dB)   (>= 35)"
    puts "  IDD average    [f idd_avg_ua %.1f] uA, clock and full-scale sine running   (<= 400 uA)"
    lappend want sndr_db idd_avg_ua
}
if {"step" in $parts && "ixsteer" in $parts && [dict exists $fig glitch_pvs] && [dict exists $fig ixsteer_glitch_pvs]} {
    puts [format "  glitch ratio   |ixsteer6| / |ixsteer| = %.3f   (<= 0.5)" [expr {abs([dict get $fig glitch_pvs]) / abs([dict get $fig ixsteer_glitch_pvs])}]]
}
set fo [open [file join $out $variant figures.tsv] w]
dict for {k v} $fig { puts $fo "$k\t$v" }
close $fo
foreach k $want { if {![dict exists $fig $k]} { lappend bad "figure $k missing" } }
if {[llength $bad]} { puts "FAIL char_tt: [join $bad {; }]"; exit 1 }
puts "PASS char_tt: all figures present ([file join $out $variant figures.tsv]); held against no limit here"
