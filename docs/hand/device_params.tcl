# docs/hand/device_params.tcl -- device-level operating points behind
# docs/hand_analysis.md. Writes small decks to build/hand/, runs ngspice,
# prints one table per study. Usage: tclsh docs/hand/device_params.tcl
#   1 diode-connected pfet_01v8 at 10 uA, W/L 3.5/5, 7/5, 14/5, 15 corners
#   2 one ixsteer_unit (netlist/ixsteer_unit.spice) fed by its 14/5 diode,
#     OUTP held at 0.62 V: source and switch operating point, 3 supplies
#   3 the same unit with D = 0, OUTP at 0 V: off-switch leakage into OUTP
#   4 unit compliance: OUTP swept, Vout where I drops by 0.5/31 (1.6 %)
#   5 driver delays D -> DB, DB -> DD with the real switch gate loads
# A missing value prints as MISSING and the script exits 1.
source [file join [file dirname [info script]] .. .. flow common.tcl]
ix::need ngspice
set lib  [ix::models]
set unit [file join $ix::root netlist ixsteer_unit.spice]
set out  [file join $ix::root build hand]
set ::env(OMP_NUM_THREADS) 1
set bad 0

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

# ---- 2, 3, 4 the unit cell ----
set fix "* unit\n.lib $lib %C%\n.temp %T%\n.include $unit\nvvdd vdd 0 %V%\n"
append fix "XMREF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=5\niref vbp 0 10u\n"
append fix "vd d 0 %D%\nXU vdd 0 vbp d outp outn ixsteer_unit\nvop outp 0 %O%\nvon outn 0 0\n"
proc fixture {c t vdd dval vout} {
    global fix
    return [string map [list %C% $c %T% $t %V% $vdd %D% $dval %O% $vout] $fix]
}
puts "\n2 unit at 10 uA, OUTP = 0.62 V (code 31 into 2 kOhm): source MCS and on-switch MSP"
puts [format "%-7s %5s | %6s %6s %6s %6s %6s %7s | %6s %6s %6s %6s | %7s %6s" \
    corner VDD V_IREF Vds Vth Vdsat gm/Id gds/Id NS=Vsg Vth Vdsat Cgd Cgd_off Vout_c]
foreach ct {{tt 27} {ss -40} {sf -40} {fs -40} {ss 125} {ff -40} {ff 125}} {
    lassign $ct c t
    foreach vdd {1.62 1.8 1.98} {
        set d [fixture $c $t $vdd $vdd 0.62]
        append d ".control\nop\n"
        append d "let a = v(vbp)\necho \"@@ viref \$&a\"\nlet a = $vdd - v(xu.ns)\necho \"@@ vds \$&a\"\n"
        append d "let a = v(xu.ns)\necho \"@@ ns \$&a\"\n"
        foreach {k p} [list vth $M\[vth\] vdsat $M\[vdsat\] gm $M\[gm\] gds $M\[gds\] id $M\[id\] \
                          svth $S\[vth\] svdsat $S\[vdsat\] scgd $S\[cgd\] \
                          ocgd @m.xu.xmsn.msky130_fd_pr__pfet_01v8\[cgd\]] {
            append d "let a = $p\necho \"@@ $k \$&a\"\n"
        }
        # 4: compliance of one unit (sweep OUTP; 0.5 LSB of 31 = 1.61 % drop)
        append d "dc vop 0.62 $vdd 0.002\n"
        append d "let iu = i(vop)\nlet drop = iu\[0\] * (1 - 0.5 / 31)\n"
        append d "meas dc vc find v(outp) when iu=\$&drop fall=1\necho \"@@ vcomp \$&vc\"\n"
        append d ".endc\n.end\n"
        set r [run unit_${c}_${t}_$vdd $d]
        set gi MISSING; set li MISSING
        if {[string is double -strict [v $r gm]] && [string is double -strict [v $r id]]} {
            set gi [format %.2f [expr {abs([v $r gm] / [v $r id])}]]
            set li [format %.4f [expr {abs([v $r gds] / [v $r id])}]]
        }
        puts [format "%-7s %5s | %6s %6s %6s %6s %6s %7s | %6s %6s %6s %6s | %7s %6s" \
            $c$t $vdd [v $r viref %.3f] [v $r vds %.3f] [v $r vth %.3f] [v $r vdsat %.3f] $gi $li \
            [v $r ns %.3f] [v $r svth %.3f] [v $r svdsat %.3f] \
            [fF [v $r scgd]] [fF [v $r ocgd]] [v $r vcomp %.3f]]
    }
}

puts "\n3 off-switch leakage into OUTP (D = 0, OUTP at 0 V), per unit and x31, VDD 1.98 V"
foreach ct {{tt 27} {ff 27} {tt 125} {ff 125} {fs 125} {sf 125}} {
    lassign $ct c t
    set d [fixture $c $t 1.98 0 0]
    append d ".control\nop\nlet a = i(vop)\necho \"@@ ileak \$&a\"\n.endc\n.end\n"
    set r [run leak_${c}_$t $d]
    set il [v $r ileak]
    if {$il ne "MISSING"} {
        puts [format "%-7s I_unit %9.3g A   x31 %9.3g A = %.2e LSB" $c$t $il [expr {31 * $il}] [expr {31 * $il / 10e-6}]]
    } else { puts "$c$t MISSING" }
}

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
if {$bad} { puts stderr "FAIL: $bad values missing (see build/hand/*.log)"; exit 1 }
