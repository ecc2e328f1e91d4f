# docs/hand/device_params.tcl -- device-level operating points behind
# docs/hand_analysis.md. Writes small decks to build/hand/, runs ngspice,
# prints one table per study. Usage: tclsh docs/hand/device_params.tcl
#   1 diode-connected pfet_01v8 at 10 uA, W/L 3.5/5, 7/5, 14/5, 15 corners
#   2 one ixsteer_unit (netlist/ixsteer_unit.spice) fed by its 14/5 diode,
#     OUTP held at 0.62 V: source and switch operating point, 3 supplies
#   3 the same unit with D = 0, OUTP at 0 V: off-switch leakage into OUTP
#   4 unit compliance: OUTP swept, Vout where I drops by 0.5/31 (1.6 %)
#   5 driver delays D -> DB, DB -> DD with the real switch gate loads
#   6 switch gate-drain and gate capacitance by AC (overlap included)
#   7 tt_mm, 100 draws: sigma(|Vgs|) of lone diodes at 10 uA (single-device
#     sigma(I)/I = gm/Id x sigma(Vgs)) and sigma(I)/I of a 14/5 mirror pair
# Arguments: study numbers to run (default all), e.g. tclsh ... 1 6
# A missing value prints as MISSING and the script exits 1.
source [file join [file dirname [info script]] .. .. flow common.tcl]
ix::need ngspice
set lib  [ix::models]
set unit [file join $ix::root netlist ixsteer_unit.spice]
set out  [file join $ix::root build hand]
set ::env(OMP_NUM_THREADS) 1
# run ngspice inside build/hand: BSIM4 writes bsim4v5.out into the cwd
file mkdir $out
cd $out
set bad 0
set only [expr {[llength $argv] ? $argv : {1 2 3 4 5 6 7}}]
proc want {n} { expr {$n in $::only} }

proc run {name deck} {
    global out
    set sp [file join $out $name.spice]
    ix::spit $sp $deck
    if {[catch {exec ngspice -b $sp 2>@1} log]} { set log "$log" }
    ix::spit [file join $out $name.log] $log
    set r {}
    foreach line [split $log \n] {
        if {[regexp {^@@ (\S+) (\S+)} $line -> k v]} { dict set r $k $v }
    }
    return $r
}
proc v {r k {fmt %.4g}} {
    global bad
    if {![dict exists $r $k] || ![string is double -strict [dict get $r $k]]} { incr bad; return MISSING }
    return [format $fmt [dict get $r $k]]
}
proc fF {x} { if {$x eq "MISSING"} { return $x }; return [format %.2ff [expr {abs($x) * 1e15}]] }
proc ps {x} { if {$x eq "MISSING"} { return $x }; return [format %.0f [expr {$x * 1e12}]] }
set M @m.xu.xmcs.msky130_fd_pr__pfet_01v8
set S @m.xu.xmsp.msky130_fd_pr__pfet_01v8

# ---- 1 diode-connected reference, three sizes ----
if {[want 1]} {
puts "1 diode-connected pfet at 10 uA: |Vgs| V / |Vth| V / Vdsat V / gm/Id 1/V"
puts [format "%-8s %-26s %-26s %-26s" corner "3.5/5" "7/5" "14/5"]
foreach c {tt ss ff sf fs} {
    foreach t {-40 27 125} {
        set d "* diode\n.lib $lib $c\n.temp $t\nvvdd vdd 0 1.8\n"
        set ctl ".control\nop\n"
        foreach {k w} {a 3.5 b 7 c 14} {
            append d "X$k g$k g$k vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=5\ni$k g$k 0 10u\n"
            set m @m.x$k.msky130_fd_pr__pfet_01v8
            append ctl "let vgs_$k = 1.8 - v(g$k)\nlet gi_$k = $m\[gm\] / $m\[id\]\n"
            append ctl "echo \"@@ vgs_$k \$&vgs_$k\"\necho \"@@ gi_$k \$&gi_$k\"\n"
            append ctl "print $m\[vth\] $m\[vdsat\]\n"
        }
        append d "$ctl.endc\n.end\n"
        set r [run diode_${c}_$t $d]
        # vth/vdsat come from print lines: re-read them from the log
        set log [ix::slurp [file join $out diode_${c}_$t.log]]
        set row [format "%-8s" "$c$t"]
        foreach k {a b c} {
            set vt MISSING; set vd MISSING
            regexp "@m.x$k.msky130_fd_pr__pfet_01v8\\\[vth\\\] = (\\S+)" $log -> vt
            regexp "@m.x$k.msky130_fd_pr__pfet_01v8\\\[vdsat\\\] = (\\S+)" $log -> vd
            if {$vt eq "MISSING" || $vd eq "MISSING"} { incr bad } else {
                set vt [format %.3f [expr {abs($vt)}]]; set vd [format %.3f [expr {abs($vd)}]]
            }
            append row [format " %-26s" "[v $r vgs_$k %.3f] / $vt / $vd / [v $r gi_$k %.2f]"]
        }
        puts $row
    }
}

}
# ---- 2, 3, 4 the unit cell ----
set fix "* unit\n.lib $lib %C%\n.temp %T%\n.include $unit\nvvdd vdd 0 %V%\n"
append fix "XMREF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=5\niref vbp 0 10u\n"
append fix "vd d 0 %D%\nXU vdd 0 vbp d outp outn ixsteer_unit\nvop outp 0 %O%\nvon outn 0 0\n"
proc fixture {c t vdd dval vout} {
    global fix
    return [string map [list %C% $c %T% $t %V% $vdd %D% $dval %O% $vout] $fix]
}
if {[want 2] || [want 4]} {
puts "\n2 unit at 10 uA, OUTP = 0.62 V (code 31 into 2 kOhm): source MCS and on-switch MSP"
puts [format "%-7s %5s | %6s %6s %6s %6s %6s %7s | %6s %6s %6s | %7s %6s" \
    corner VDD V_IREF Vds Vth Vdsat gm/Id gds/Id NS=Vsg Vth Vdsat I_unit Vout_c]
foreach ct {{tt 27} {ss -40} {sf -40} {fs -40} {ss 125} {ff -40} {ff 125}} {
    lassign $ct c t
    foreach vdd {1.62 1.8 1.98} {
        set d [fixture $c $t $vdd $vdd 0.62]
        append d ".control\nop\n"
        append d "let a = v(vbp)\necho \"@@ viref \$&a\"\nlet a = $vdd - v(xu.ns)\necho \"@@ vds \$&a\"\n"
        append d "let a = v(xu.ns)\necho \"@@ ns \$&a\"\n"
        foreach {k p} [list vth $M\[vth\] vdsat $M\[vdsat\] gm $M\[gm\] gds $M\[gds\] id $M\[id\] \
                          svth $S\[vth\] svdsat $S\[vdsat\]] {
            append d "let a = $p\necho \"@@ $k \$&a\"\n"
        }
        # 4: compliance of one unit (sweep OUTP; 0.5 LSB of 31 = 1.61 % drop)
        append d "dc vop 0.62 $vdd 0.002\n"
        append d "let iu = i(vop)\nlet drop = iu\[0\] * (1 - 0.5 / 31)\nlet a = iu\[0\] * 1e6\necho \"@@ iu0 \$&a\"\n"
        append d "meas dc vc find v(outp) when iu=\$&drop fall=1\necho \"@@ vcomp \$&vc\"\n"
        append d ".endc\n.end\n"
        set r [run unit_${c}_${t}_$vdd $d]
        set gi MISSING; set li MISSING
        if {[string is double -strict [v $r gm]] && [string is double -strict [v $r id]]} {
            set gi [format %.2f [expr {abs([v $r gm] / [v $r id])}]]
            set li [format %.4f [expr {abs([v $r gds] / [v $r id])}]]
        }
        puts [format "%-7s %5s | %6s %6s %6s %6s %6s %7s | %6s %6s %6s | %7s %6s" \
            $c$t $vdd [v $r viref %.3f] [v $r vds %.3f] [v $r vth %.3f] [v $r vdsat %.3f] $gi $li \
            [v $r ns %.3f] [v $r svth %.3f] [v $r svdsat %.3f] \
            [v $r iu0 %.3f] [v $r vcomp %.3f]]
    }
}

}
if {[want 3]} {
puts "\n3 off-switch leakage into OUTP (D = 0, OUTP at 0 V), per unit and x31, VDD 1.98 V"
foreach ct {{tt 27} {tt 125} {ff 125} {fs 125} {sf 125}} {
    lassign $ct c t
    # gmin lowered from the default 1e-12 S so that junction leakage, not
    # the simulator's node conductance, sets the result
    set d [fixture $c $t 1.98 0 0]
    append d ".option gmin=1e-18\n.control\nop\nlet a = i(vop)\necho \"@@ ileak \$&a\"\n.endc\n.end\n"
    set r [run leak_${c}_$t $d]
    set il [v $r ileak]
    if {$il ne "MISSING"} {
        puts [format "%-7s I_unit %9.3g A   x31 %9.3g A = %.2e LSB" $c$t $il [expr {31 * $il}] [expr {31 * $il / 10e-6}]]
    } else { puts "$c$t MISSING" }
}

}
if {[want 5]} {
puts "\n5 driver delays (50 %), D edge 100 ps, tt 27 and ss -40, VDD 1.62 / 1.8"
foreach ct {{tt 27} {ss -40}} {
    lassign $ct c t
    foreach vdd {1.62 1.8} {
        set d [fixture $c $t $vdd "pwl(0 0 1n 0 1.1n $vdd 5n $vdd 5.1n 0)" 0.62]
        set h [expr {$vdd / 2}]
        append d ".control\ntran 1p 9n\n"
        append d "meas tran a1 trig v(d) val=$h rise=1 targ v(xu.db) val=$h fall=1\n"
        append d "meas tran a2 trig v(xu.db) val=$h fall=1 targ v(xu.dd) val=$h rise=1\n"
        append d "meas tran a3 trig v(d) val=$h fall=1 targ v(xu.db) val=$h rise=1\n"
        append d "meas tran a4 trig v(xu.db) val=$h rise=1 targ v(xu.dd) val=$h fall=1\n"
        append d "meas tran nsmax max v(xu.ns) from=1n to=9n\nmeas tran nsmin min v(xu.ns) from=1n to=9n\n"
        foreach k {a1 a2 a3 a4 nsmax nsmin} { append d "echo \"@@ $k \$&$k\"\n" }
        append d ".endc\n.end\n"
        set r [run drv_${c}_${t}_$vdd $d]
        puts [format "%-7s %4s D^->DBv %s ps, DBv->DD^ %s ps, Dv->DB^ %s ps, DB^->DDv %s ps; NS %s..%s V" \
            $c$t $vdd [ps [v $r a1]] [ps [v $r a2]] [ps [v $r a3]] [ps [v $r a4]] [v $r nsmin %.3f] [v $r nsmax %.3f]]
    }
}
}
# ---- 6 switch capacitances by AC: i(gate source) / (2 pi f), drain on AC ground
if {[want 6]} {
puts "\n6 switch pfet 1/0.15, body 1.8 V, drain 0.62 V: Cgd and Cgg from AC at 10 MHz"
foreach ct {{tt 27} {ff -40} {ss 125}} {
    lassign $ct c t
    foreach {state vg vs} {on 0 1.05 off 1.8 1.05} {
        set d "* cgd\n.lib $lib $c\n.temp $t\nvb b 0 1.8\nvs s 0 $vs\nvdr dr 0 0.62\n"
        append d "vg g 0 dc $vg ac 1\nX1 dr g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        append d ".control\nac lin 1 10e6 10e6\n"
        append d "let cgd = abs(imag(i(vdr))) / (2 * pi * 10e6)\nlet cgg = abs(imag(i(vg))) / (2 * pi * 10e6)\n"
        append d "let a = cgd\necho \"@@ cgd \$&a\"\nlet a = cgg\necho \"@@ cgg \$&a\"\n.endc\n.end\n"
        set r [run cap_${c}_${t}_$state $d]
        puts [format "%-7s %-3s (Vg %s) Cgd %s  Cgg %s" $c$t $state $vg [fF [v $r cgd]] [fF [v $r cgg]]]
    }
}
}
# ---- 7 Monte Carlo check of the Pelgrom figures
if {[want 7]} {
set n 100
set d "* mm\n.lib $lib tt_mm\n.temp 27\nvvdd vdd 0 1.8\n"
foreach {k w} {a 3.5 b 7 c 14} {
    append d "X$k g$k g$k vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=5\ni$k g$k 0 10u\n"
}
append d "Xr gr gr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=5\nir gr 0 10u\nXo od gr vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=5\nvo od 0 1.05\n"
append d ".control\nsetseed 7\nlet run = 0\nwhile run < $n\n  reset\n  op\n"
append d "  let a = v(ga)\n  let b = v(gb)\n  let c = v(gc)\n  let o = i(vo) * 1e6\n"
append d "  echo \"@@mc \$&a \$&b \$&c \$&o\"\n  destroy all\n  let run = run + 1\nend\n.endc\n.end\n"
ix::spit [file join $out mm.spice] $d
catch {exec ngspice -b [file join $out mm.spice] 2>@1} log
ix::spit [file join $out mm.log] $log
set cols {{} {} {} {}}
foreach line [split $log \n] {
    if {[regexp {^@@mc (\S+) (\S+) (\S+) (\S+)} $line -> a b c o]} {
        set i 0
        foreach x [list $a $b $c $o] { lset cols $i [concat [lindex $cols $i] $x]; incr i }
    }
}
proc sd {l} {
    set m [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]; set s 0
    foreach x $l { set s [expr {$s + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($s / ([llength $l] - 1))}]]
}
puts "\n7 tt_mm 27 C, [llength [lindex $cols 0]] draws (setseed 7)"
if {[llength [lindex $cols 0]] < $n} { incr bad; puts "MISSING draws" } else {
    # gm/Id: tt 27 values of study 1 (the tt_mm nominal is the tt device)
    foreach k {0 1 2} name {3.5/5 7/5 14/5} gi {2.87 4.19 5.96} {
        lassign [sd [lindex $cols $k]] m s
        puts [format "diode %-5s sigma(Vgs) %.3f mV -> single-device sigma(I)/I = %.2f %% (gm/Id %.2f)" $name [expr {$s * 1e3}] [expr {100 * $gi * $s}] $gi]
    }
    lassign [sd [lindex $cols 3]] m s
    puts [format "14/5 mirror copy (ref and copy both drawn): I %.3f uA, sigma(I)/I = %.2f %%" $m [expr {100 * $s / $m}]]
}
}
if {$bad} { puts stderr "FAIL: $bad values missing (see build/hand/*.log)"; exit 1 }
