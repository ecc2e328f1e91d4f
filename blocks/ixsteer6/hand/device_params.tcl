# blocks/ixsteer6/hand/device_params.tcl -- device-level ngspice runs behind
# docs/ixsteer6_hand_analysis.md (issue M8). Same method as
# docs/hand/device_params.tcl: small decks, "@@ key value" lines, one table
# per study; a missing value prints MISSING and the script exits 1.
# Decks and logs go to build/ixsteer6/hand/<study>/<run>/ (one ngspice
# process per deck, at most 3 at once, .spiceinit num_threads=1).
#   usage: tclsh blocks/ixsteer6/hand/device_params.tcl [study...]
# The studies are of the design as first sized (switch pair and replica
# 0.5/0.15); the block's pair and replica are 0.5/0.2 since hand analysis
# 7.2, whose figures come from the transient bench.
# Studies:
#   1 reference branch at IREF = 10 uA, 15 corners, VDD 1.62 / 1.98 V:
#     ixsteer6 (two legs, each lvt 7.5/5 + replica 0.5/0.15), the same with
#     7/5 legs (ixsteer's current density), and ixsteer (lvt 14/5 + replica
#     1/0.15): IREF pin voltage, |Vgs|, Vdsat, gm/Id
#   2 tt_mm, 200 draws: sigma(I)/I of ONE mismatched unit source (lvt 7.5/5
#     and 7/5 at 5 uA, its reference and switch mismatch-free through the
#     netlist/*_nomm.spice wrappers) and of ixsteer's lvt 14/5 at 10 uA the
#     same way; sigma(|Vgs|) of a lone 7.5/5 diode at 5 uA
#   3 one ixsteer6_unit fed by the ixsteer6 reference, OUTP at 0.63 V
#     (code 63 into 2 kOhm), 7 corners x 3 supplies: V(IREF), Vds of
#     reference and unit, Vdsat, gds/Id, NS, I_unit, compliance (0.5/63
#     drop), unit output resistance R_u
#   4 unit switch pfet 0.5/0.15 at NS: Cgd, Cgg by AC (on and off)
#   5 flip-flop: clock-to-Q into 8 unit drivers and into 1 unit driver
#     (the skew the load pads remove), 3 corners x 2 supplies; supply
#     charge per clock cycle of one flop (D held) and per line toggle
#     (flop + 8 unit drivers); static leakage of the whole digital part
source [file join [file dirname [info script]] .. .. .. flow jobs.tcl]
ix::need ngspice
set lib  [ix::models]
set net  [file normalize [file join [file dirname [info script]] .. netlist]]
set nomm [file join $ix::root netlist]
set out  [file join $ix::root build ixsteer6 hand]
set bad 0
set only [expr {[llength $argv] ? $argv : {1 2 3 4 5}}]
foreach s $only { if {$s ni {1 2 3 4 5}} { ix::usage "tclsh blocks/ixsteer6/hand/device_params.tcl \[1..5 ...\]" "no study '$s'" } }
proc want {n} { expr {$n in $::only} }

# ---- deck running: a batch of {name text}, 3 processes at once ----------
# returns dict name -> dict of @@ values; a crashed/incomplete run counts bad
proc batch {study decks} {
    global out
    set jobs {}
    foreach {name text} $decks {
        set dir [file join $out $study $name]
        file mkdir $dir
        ix::spit [file join $dir deck.spice] $text
        lappend jobs [list $name $dir]
    }
    set res [mcjobs::run $jobs 3]
    set r [dict create]
    foreach j $jobs {
        lassign $j name dir
        set log [ix::slurp [file join $dir ngspice.log]]
        set why [ix::log_problems $log [lindex [dict get $res $name] 0]]
        if {[llength $why]} { puts "  $name: [join $why {; }]"; incr ::bad }
        set d [dict create]
        foreach line [split $log \n] {
            if {[regexp {^@@ (\S+) (\S+)} $line -> k v]} { dict set d $k $v }
        }
        dict set d _log $log
        dict set r $name $d
    }
    return $r
}
proc v {r k {fmt %.4g}} {
    global bad
    if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} { incr bad; return MISSING }
    return [format $fmt [dict get $r $k]]
}
proc echo {k expr} { return "let a = $expr\necho \"@@ $k \$&a\"\n" }
proc head {c t} { return "* ixsteer6 hand study\n.lib $::lib $c\n.temp $t\n" }
proc tail {} { return "echo \"@@end\"\n.endc\n.end\n" }
set LVT sky130_fd_pr__pfet_01v8_lvt
set PSW sky130_fd_pr__pfet_01v8

# ---- 1 reference branch, IREF pin --------------------------------------
if {[want 1]} {
    set decks {}
    foreach c {tt ss ff sf fs} {
        foreach t {-40 27 125} {
            set d [head $c $t]
            append d ".option klu\n"
            set ctl ".control\nop\n"
            foreach vdd {1.62 1.98} s {a b} {
                append d "vdd$s vdd$s 0 $vdd\n"
                # ixsteer6: two legs 7.5/5 + 0.5/0.15; the same with 7/5 legs
                foreach {p w} {6 7.5 7 7} {
                    append d "X${p}r0$s n${p}r0$s g$p$s vdd$s vdd$s $LVT w=$w l=5\nX${p}s0$s g$p$s 0 n${p}r0$s vdd$s $PSW w=0.5 l=0.15\n"
                    append d "X${p}r1$s n${p}r1$s g$p$s vdd$s vdd$s $LVT w=$w l=5\nX${p}s1$s g$p$s 0 n${p}r1$s vdd$s $PSW w=0.5 l=0.15\n"
                    append d "i$p$s g$p$s 0 10u\n"
                    append ctl [echo pin$p$s "v(g$p$s)"]
                }
                # ixsteer: one 14/5 + 1/0.15
                append d "X5r$s n5r$s g5$s vdd$s vdd$s $LVT w=14 l=5\nX5s$s g5$s 0 n5r$s vdd$s $PSW w=1 l=0.15\n"
                append d "i5$s g5$s 0 10u\n"
                append ctl [echo pin6$s "v(g6$s)"] [echo pin5$s "v(g5$s)"]
            }
            set m6 @m.x6r0a.m$LVT; set m5 @m.x5ra.m$LVT
            append ctl [echo vgs6 "1.62 - v(g6a)"] [echo vgs7 "1.62 - v(g7a)"] [echo vgs5 "1.62 - v(g5a)"]
            append ctl [echo vdsat6 "abs($m6\[vdsat\])"] [echo vdsat5 "abs($m5\[vdsat\])"]
            append ctl [echo gi6 "$m6\[gm\] / abs($m6\[id\])"] [echo gi5 "$m5\[gm\] / abs($m5\[id\])"]
            append ctl [echo id6 "abs($m6\[id\]) * 1e6"]
            lappend decks ref_${c}_$t "$d$ctl[tail]"
        }
    }
    set r [batch s1 $decks]
    puts "\n1 reference at IREF = 10 uA: ixsteer6 (2 x lvt 7.5/5 + 2 x 0.5/0.15) | 2 x 7/5 | ixsteer (lvt 14/5 + 1/0.15)"
    puts [format "%-7s | %6s %6s %6s %5s %7s %7s | %6s %7s %7s | %6s %6s %6s %7s %7s" corner |Vgs| Vdsat gm/Id Ileg pin1v62 pin1v98 |Vgs| pin1v62 pin1v98 |Vgs| Vdsat gm/Id pin1v62 pin1v98]
    foreach p {6 7 5} { set plo($p) 9; set phi($p) -9 }
    foreach {name x} $r {
        regexp {ref_(\w+)_(-?\d+)} $name -> c t
        puts [format "%-7s | %6s %6s %6s %5s %7s %7s | %6s %7s %7s | %6s %6s %6s %7s %7s" $c$t \
            [v $x vgs6 %.3f] [v $x vdsat6 %.3f] [v $x gi6 %.2f] [v $x id6 %.2f] [v $x pin6a %.3f] [v $x pin6b %.3f] \
            [v $x vgs7 %.3f] [v $x pin7a %.3f] [v $x pin7b %.3f] \
            [v $x vgs5 %.3f] [v $x vdsat5 %.3f] [v $x gi5 %.2f] [v $x pin5a %.3f] [v $x pin5b %.3f]]
        foreach p {6 7 5} {
            foreach k [list pin${p}a pin${p}b] { set y [v $x $k]; if {$y ne "MISSING"} { set plo($p) [expr {min($plo($p),$y)}]; set phi($p) [expr {max($phi($p),$y)}] } }
        }
    }
    puts [format "IREF pin range over 15 corners x {1.62, 1.98 V}: ixsteer6 (7.5/5) %.3f..%.3f V, 7/5 legs %.3f..%.3f V, ixsteer %.3f..%.3f V" $plo(6) $phi(6) $plo(7) $phi(7) $plo(5) $phi(5)]
}

# ---- 2 mismatch -----------------------------------------------------------
if {[want 2]} {
    set n 200
    set d [head tt_mm 27]
    append d ".include [file join $nomm pfet_lvt_nomm.spice]\n.include [file join $nomm pfet_nomm.spice]\nvvdd vdd 0 1.8\n"
    # ixsteer6: mismatch-free reference (2 legs + replicas), one drawn copy
    # whose drain sits at a unit's NS (through a mismatch-free switch);
    # 7.5/5 (the design) and 7/5
    foreach {p w} {6 7.5 7 7} {
        append d "X${p}r0 n${p}r0 g$p vdd vdd pfet_lvt_nomm w=$w l=5\nX${p}s0 g$p 0 n${p}r0 vdd pfet_nomm w=0.5 l=0.15\n"
        append d "X${p}r1 n${p}r1 g$p vdd vdd pfet_lvt_nomm w=$w l=5\nX${p}s1 g$p 0 n${p}r1 vdd pfet_nomm w=0.5 l=0.15\ni$p g$p 0 10u\n"
        append d "Xc$p ns$p g$p vdd vdd $LVT w=$w l=5\nXw$p o$p 0 ns$p vdd pfet_nomm w=0.5 l=0.15\nvo$p o$p 0 0.63\n"
    }
    # ixsteer: 14/5 mismatch-free reference, one drawn copy
    append d "Xr5 nr5 g5 vdd vdd pfet_lvt_nomm w=14 l=5\nXs5 g5 0 nr5 vdd pfet_nomm w=1 l=0.15\ni5 g5 0 10u\n"
    append d "Xc5 ns5 g5 vdd vdd $LVT w=14 l=5\nXw5 o5 0 ns5 vdd pfet_nomm w=1 l=0.15\nvo5 o5 0 0.62\n"
    # a lone 7/5 diode at 5 uA
    append d "Xd dg dg vdd vdd $LVT w=7.5 l=5\nid dg 0 5u\n"
    append d ".control\nsetseed 7\nlet run = 0\nwhile run < $n\n  reset\n  op\n"
    append d "  let a = i(vo6) * 1e6\n  let b = i(vo5) * 1e6\n  let c = v(dg)\n  let e = i(vo7) * 1e6\n"
    append d "  echo \"@@mc \$&a \$&b \$&c \$&e\"\n  destroy all\n  let run = run + 1\nend\n"
    append d "op\n[echo gi7 "@m.xd.m$LVT\[gm\] / abs(@m.xd.m$LVT\[id\])"][tail]"
    set r [dict get [batch s2 [list mm $d]] mm]
    set a {}; set b {}; set c {}; set e {}
    foreach line [split [dict get $r _log] \n] {
        if {[regexp {^@@mc (\S+) (\S+) (\S+) (\S+)} $line -> x y z w]} { lappend a $x; lappend b $y; lappend c $z; lappend e $w }
    }
    source [file join $ix::root flow mc_stats.tcl]
    puts "\n2 tt_mm 27 C, [llength $a] draws (setseed 7), one drawn device, everything else mismatch-free"
    if {[llength $a] < $n} { incr bad; puts "MISSING draws" } else {
        foreach l [list $a $e $b] name {"ixsteer6 unit lvt 7.5/5 at 5 uA" "lvt 7/5 at 5 uA" "ixsteer unit lvt 14/5 at 10 uA"} {
            set m [mcstat::mean $l]; set s [mcstat::std $l]
            lassign [mcstat::sigma_ci $s [llength $l]] lo hi
            puts [format "%-32s I %.4f uA  sigma(I)/I = %.3f %% (95 %% CI %.3f..%.3f)" $name $m \
                [expr {100 * $s / $m}] [expr {100 * $lo / $m}] [expr {100 * $hi / $m}]]
            lappend ratio [expr {$s / $m}]
        }
        puts [format "ratio 7.5/5 : 14/5 = %.3f (sqrt(70/37.5) = %.3f); 7/5 : 14/5 = %.3f (sqrt(2) = 1.414)" \
            [expr {[lindex $ratio 0] / [lindex $ratio 2]}] [expr {sqrt(70 / 37.5)}] [expr {[lindex $ratio 1] / [lindex $ratio 2]}]]
        set s [mcstat::std $c]
        puts [format "lone 7.5/5 diode at 5 uA: sigma(|Vgs|) = %.3f mV, gm/Id = %s /V -> sigma(I)/I = %.3f %% (Pelgrom, kit 10.89 mV um: %.3f mV)" \
            [expr {$s * 1e3}] [v $r gi7 %.2f] [expr {100 * $s * [v $r gi7]}] [expr {10.89 / sqrt(37.5)}]]
    }
}

# ---- 3 the unit ----------------------------------------------------------
if {[want 3]} {
    set decks {}
    set M @m.xu.xmcs.m$LVT; set S @m.xu.xmsp.m$PSW
    foreach ct {{tt 27} {ss -40} {sf -40} {fs -40} {ss 125} {ff -40} {ff 125} {fs 125}} {
        lassign $ct c t
        foreach vdd {1.62 1.8 1.98} {
            set d [head $c $t]
            append d ".include [file join $net ixsteer6_unit.spice]\nvvdd vdd 0 $vdd\n"
            append d "Xr0 nr0 vbp vdd vdd $LVT w=7.5 l=5\nXs0 vbp 0 nr0 vdd $PSW w=0.5 l=0.15\n"
            append d "Xr1 nr1 vbp vdd vdd $LVT w=7.5 l=5\nXs1 vbp 0 nr1 vdd $PSW w=0.5 l=0.15\niref vbp 0 10u\n"
            append d "vd d 0 $vdd\nXU vdd 0 vbp d outp outn ixsteer6_unit\nvop outp 0 0.63\nvon outn 0 0\n"
            append d ".control\nop\n"
            append d [echo viref "v(vbp)"] [echo vdsr "$vdd - v(nr0)"] [echo vds "$vdd - v(xu.ns)"] [echo ns "v(xu.ns)"]
            append d [echo vdsat "abs($M\[vdsat\])"] [echo gi "$M\[gds\] / abs($M\[id\])"]
            append d [echo ru "(1 / $M\[gds\]) * (1 + ($S\[gm\] + $S\[gmbs\]) / $S\[gds\]) + 1 / $S\[gds\]"]
            append d [echo svdsat "abs($S\[vdsat\])"]
            append d "dc vop 0.63 $vdd 0.002\nlet iu = i(vop)\nlet drop = iu\[0\] * (1 - 0.5 / 63)\n"
            append d [echo iu0 "iu\[0\] * 1e6"]
            append d "meas dc vc find v(outp) when iu=\$&drop fall=1\necho \"@@ vcomp \$&vc\"\n[tail]"
            lappend decks unit_${c}_${t}_$vdd $d
        }
    }
    set r [batch s3 $decks]
    puts "\n3 ixsteer6_unit at 5 uA, OUTP = 0.63 V (code 63 into 2 kOhm), reference 2 legs with replicas"
    puts [format "%-7s %5s | %6s %6s %6s %6s %7s %6s %6s | %7s %6s %7s" corner VDD V_IREF Vdsref Vds Vdsat gds/Id NS swVdsat I_unit Vout_c R_u]
    foreach {name x} $r {
        regexp {unit_(\w+)_(-?\d+)_([\d.]+)} $name -> c t vdd
        set ru [v $x ru]; if {$ru ne "MISSING"} { set ru [format %.1fM [expr {$ru / 1e6}]] }
        puts [format "%-7s %5s | %6s %6s %6s %6s %7s %6s %6s | %7s %6s %7s" $c$t $vdd \
            [v $x viref %.3f] [v $x vdsr %.3f] [v $x vds %.3f] [v $x vdsat %.3f] [v $x gi %.4f] \
            [v $x ns %.3f] [v $x svdsat %.3f] [v $x iu0 %.4f] [v $x vcomp %.3f] $ru]
    }
}

# ---- 4 switch capacitances --------------------------------------------------
if {[want 4]} {
    set decks {}
    foreach ct {{tt 27} {ff -40} {ss 125}} {
        lassign $ct c t
        foreach {state vg} {on 0 off 1.8} {
            set d "[head $c $t]vb b 0 1.8\nvs s 0 1.03\nvdr dr 0 0.32\n"
            append d "vg g 0 dc $vg ac 1\nX1 dr g s b $PSW w=0.5 l=0.15\n"
            append d ".control\nac lin 1 10e6 10e6\n"
            append d [echo cgd "abs(imag(i(vdr))) / (2 * pi * 10e6)"] [echo cgg "abs(imag(i(vg))) / (2 * pi * 10e6)"]
            lappend decks cap_${c}_${t}_$state "$d[tail]"
        }
    }
    set r [batch s4 $decks]
    puts "\n4 switch pfet 0.5/0.15, source 1.03 V (NS), drain 0.32 V (mid-scale), AC 10 MHz"
    foreach {name x} $r {
        set cgd [v $x cgd]; set cgg [v $x cgg]
        if {$cgd ne "MISSING"} { set cgd [format %.3ffF [expr {$cgd * 1e15}]] }
        if {$cgg ne "MISSING"} { set cgg [format %.3ffF [expr {$cgg * 1e15}]] }
        puts [format "%-22s Cgd %s  Cgg %s" $name $cgd $cgg]
    }
}

# ---- 5 flip-flop, clock and line charge, leakage ------------------------------
if {[want 5]} {
    set decks {}
    set inc ""
    foreach f {ixsteer6_gates ixsteer6_dff ixsteer6_unit ixsteer6_decoder ixsteer6_digital} {
        append inc ".include [file join $net $f.spice]\n"
    }
    foreach ct {{tt 27} {ss 125} {ff -40}} {
        lassign $ct c t
        foreach vdd {1.62 1.8} {
            set h [expr {$vdd / 2}]
            set d "[head $c $t]$inc.option klu\nvvdd vdd 0 $vdd\n"
            # the real bias so that the unit drivers see their switches
            append d "Xr0 nr0 vbp vdd vdd $LVT w=7.5 l=5\nXs0 vbp 0 nr0 vdd $PSW w=0.5 l=0.15\n"
            append d "Xr1 nr1 vbp vdd vdd $LVT w=7.5 l=5\nXs1 vbp 0 nr1 vdd $PSW w=0.5 l=0.15\niref vbp 0 10u\n"
            # clock 50 MHz, 200 ps edges; D toggles every period, 5 ns before
            # the rising edge at 10, 30, 50, ... ns
            append d "vck ck 0 pulse(0 $vdd 10n 200p 200p 9.8n 20n)\n"
            append d "vdt dt 0 pulse(0 $vdd 5n 200p 200p 19.8n 40n)\n"
            # flop A: Q into 8 unit drivers (a unary line)
            append d "XA vdd 0 ck dt qa ixsteer6_dff\n"
            for {set i 0} {$i < 8} {incr i} { append d "XUA$i vdd 0 vbp qa oa na ixsteer6_unit\n" }
            append d "voa oa 0 0.3\nvna na 0 0.3\n"
            # flop B: Q into 1 unit driver (bit 0 without its load pads)
            append d "XB vdd 0 ck dt qb ixsteer6_dff\nXUB vdd 0 vbp qb ob nb ixsteer6_unit\nvob ob 0 0.3\nvnb nb 0 0.3\n"
            # flop C on its own supply, D held at 0, output into 8 pads:
            # clock charge only
            append d "vvc vc 0 $vdd\nXC vc 0 ck 0 qc ixsteer6_dff\n"
            for {set i 0} {$i < 8} {incr i} { append d "XPC$i vc 0 qc ixsteer6_pad\n" }
            # flop E on its own supply, toggling: clock + line charge
            append d "vve ve 0 $vdd\nXE ve 0 ck dt qe ixsteer6_dff\n"
            for {set i 0} {$i < 8} {incr i} { append d "XPE$i ve 0 qe ixsteer6_pad\n" }
            append d ".control\ntran 20p 90n 0 50p\n"
            # the edges at 50 ns (Q rises) and 70 ns (Q falls): the first
            # edge at 10 ns resolves whatever state the operating point left
            foreach {k q} {ar qa af qa br qb bf qb} {
                set dir [expr {$k in {ar br} ? "rise" : "fall"}]
                set td [expr {$k in {ar br} ? "45n" : "65n"}]
                append d "meas tran $k trig v(ck) val=$h td=$td rise=1 targ v($q) val=$h td=$td $dir=1\n"
                append d "echo \"@@ $k \$&$k\"\n"
            }
            # one 40 ns window = 2 clock cycles, 2 line toggles (edges at
            # 50 and 70 ns: 40..80 ns)
            append d "meas tran ic avg i(vvc) from=40n to=80n\nmeas tran ie avg i(vve) from=40n to=80n\n"
            append d [echo qclk "-ic * 20n"] [echo qtog "-(ie - ic) * 20n"]
            append d [tail]
            lappend decks dff_${c}_${t}_$vdd $d
        }
    }
    # static leakage of the digital part (clock low, code 0 and code 63)
    foreach ct {{tt 27} {ff 125} {tt 125}} {
        lassign $ct c t
        set d "[head $c $t]$inc.option klu\nvvdd vdd 0 1.98\nvck ck 0 0\n"
        append d "vd0 d0 0 0\nvd1 d1 0 0\nvd2 d2 0 0\nvd3 d3 0 0\nvd4 d4 0 0\nvd5 d5 0 0\n"
        append d "XD vdd 0 ck d0 d1 d2 d3 d4 d5 b0 b1 b2 t1 t2 t3 t4 t5 t6 t7 ixsteer6_digital\n"
        append d ".control\nop\n[echo leak0 "-i(vvdd)"]\n"
        foreach k {0 1 2 3 4 5} { append d "alter vd$k dc = 1.98\n" }
        append d "op\n[echo leak63 "-i(vvdd)"][tail]"
        lappend decks leak_${c}_$t $d
    }
    set r [batch s5 $decks]
    puts "\n5 ixsteer6_dff, CK 50 MHz, 200 ps edges: clock-to-Q (50 %) into 8 unit drivers (A) and 1 (B), ps"
    puts "  charge per clock cycle of one flop with D held (Q into 8 pads), and per line toggle (flop + 8 pads)"
    foreach {name x} $r {
        if {![string match dff_* $name]} continue
        set ps {}
        foreach k {ar af br bf} { set y [v $x $k]; lappend ps [expr {$y eq "MISSING" ? $y : [format %.0f [expr {$y * 1e12}]]}] }
        set qc [v $x qclk]; set qt [v $x qtog]
        if {$qc ne "MISSING"} { set qc [format %.1ffC [expr {$qc * 1e15}]] }
        if {$qt ne "MISSING"} { set qt [format %.1ffC [expr {$qt * 1e15}]] }
        puts [format "%-18s A rise/fall %s / %s   B rise/fall %s / %s   skew A-B %s / %s   Q_clk %s  Q_toggle %s" $name \
            {*}$ps [expr {[string is double [lindex $ps 0]] ? [lindex $ps 0] - [lindex $ps 2] : "?"}] \
            [expr {[string is double [lindex $ps 1]] ? [lindex $ps 1] - [lindex $ps 3] : "?"}] $qc $qt]
    }
    puts "static supply current of ixsteer6_digital at 1.98 V (clock low): code 0 / code 63"
    foreach {name x} $r {
        if {![string match leak_* $name]} continue
        set a [v $x leak0]; set b [v $x leak63]
        puts [format "%-12s %s / %s A" $name $a $b]
    }
}
if {$bad} { puts stderr "FAIL: $bad values missing or runs incomplete (see build/ixsteer6/hand/)"; exit 1 }
puts "PASS device_params: all values present"
