# docs/hand/device_params.tcl -- device-level operating points behind
# docs/hand_analysis.md. Writes small decks to build/hand/, runs ngspice,
# prints one table per study. Usage: tclsh docs/hand/device_params.tcl
#   1 diode-connected pfet_01v8 at 10 uA, W/L 3.5/5, 7/5, 14/5, 15 corners
#   2 one ixsteer_unit (blocks/ixsteer/netlist/ixsteer_unit.spice) fed by its 14/5 diode,
#     OUTP held at 0.62 V: source and switch operating point, 3 supplies
#   3 the same unit with D = 0, OUTP at 0 V: off-switch leakage into OUTP
#   4 unit compliance: OUTP swept, Vout where I drops by 0.5/31 (1.6 %)
#   5 driver delays D -> DB, DB -> DD with the real switch gate loads
#   6 switch gate-drain and gate capacitance by AC (overlap included)
#   7 tt_mm, 100 draws: sigma(|Vgs|) of lone diodes at 10 uA (single-device
#     sigma(I)/I = gm/Id x sigma(Vgs)) and sigma(I)/I of a 14/5 mirror pair
# Studies 2-5 run the M1 design (standard-Vt pfet_01v8 source and
# reference, reference diode-connected directly): a copy of the unit with
# the source's device name changed is written to build/hand/. The M6
# design (low-Vt source, replica switch, section 12) is studies 8-11:
#   8 diode-connected 14/5 at 10 uA, low Vt vs standard Vt, 15 corners:
#     |Vgs|, |Vth|, Vdsat, gm/Id, and the IREF pin VDD - |Vgs| at 1.62 V
#   9 the user's sink, nfet_01v8 4/2 mirror at 10 uA, 15 corners: Vdsat,
#     gds/Id, and the knee: Vds where the current is 1 % (5 %) below the
#     saturation line through Vds = Vgs and Vgs + 0.2 V
#  10 tt_mm, 200 draws: sigma(|Vgs|) of a low-Vt 14/5 diode and sigma(I)/I
#     of a low-Vt 14/5 mirror pair
#  11 one unit of the M6 design fed by its low-Vt reference through the
#     replica switch, OUTP at 0.62 V, 7 corners x 3 supplies: V(IREF),
#     reference and unit Vds, source Vdsat and gds/Id, NS, I_unit, and the
#     unit's output resistance r_o,src (1 + (gm+gmb)_sw r_o,sw) + r_o,sw
# Arguments: study numbers to run (default all), e.g. tclsh ... 1 6
# A missing value prints as MISSING and the script exits 1.
source [file join [file dirname [info script]] .. .. flow common.tcl]
ix::need ngspice
set lib  [ix::models]
set unit [file join $ix::root blocks ixsteer netlist ixsteer_unit.spice]
# the switch pair's and the replica's W/L as the netlists draw them
proc wl {file inst} {
    foreach line [split [ix::slurp $file] \n] {
        if {[regexp "^$inst\\s.*\\sw=(\\S+)\\s+l=(\\S+)" $line -> w l]} { return "w=$w l=$l" }
    }
    ix::die "no $inst with w= l= in $file"
}
set swwl [wl $unit XMSP]
set rswl [wl [file join $ix::root blocks ixsteer netlist ixsteer.spice] XMRS]
set out  [file join $ix::root build hand]
set ::env(OMP_NUM_THREADS) 1
# run ngspice inside build/hand: BSIM4 writes bsim4v5.out into the cwd
file mkdir $out
cd $out
set bad 0
set only [expr {[llength $argv] ? $argv : {1 2 3 4 5 6 7 8 9 10 11}}]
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
# ---- 2, 3, 4 the unit cell (M1 design: standard-Vt source) ----
set unit_m1 [file join $out unit_m1.spice]
ix::spit $unit_m1 [string map {sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8} [ix::slurp $unit]]
set fix "* unit\n.lib $lib %C%\n.temp %T%\n.include $unit_m1\nvvdd vdd 0 %V%\n"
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
puts "\n6 switch pfet ($swwl), body 1.8 V, drain 0.62 V: Cgd and Cgg from AC at 10 MHz"
foreach ct {{tt 27} {ff -40} {ss 125}} {
    lassign $ct c t
    foreach {state vg vs} {on 0 1.05 off 1.8 1.05} {
        set d "* cgd\n.lib $lib $c\n.temp $t\nvb b 0 1.8\nvs s 0 $vs\nvdr dr 0 0.62\n"
        append d "vg g 0 dc $vg ac 1\nX1 dr g s b sky130_fd_pr__pfet_01v8 $swwl\n"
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
# ---- 8 low-Vt vs standard-Vt diode, 15 corners ----
if {[want 8]} {
puts "\n8 diode-connected 14/5 at 10 uA: |Vgs| / |Vth| / Vdsat / gm/Id / V(IREF) at VDD 1.62 V"
puts [format "%-8s %-36s %-36s" corner "pfet_01v8_lvt 14/5" "pfet_01v8 14/5"]
foreach c {tt ss ff sf fs} {
    foreach t {-40 27 125} {
        set d "* diode\n.lib $lib $c\n.temp $t\nvvdd vdd 0 1.62\n"
        set ctl ".control\nop\n"
        foreach {k dev} {l sky130_fd_pr__pfet_01v8_lvt s sky130_fd_pr__pfet_01v8} {
            append d "X$k g$k g$k vdd vdd $dev w=14 l=5\ni$k g$k 0 10u\n"
            set m @m.x$k.m$dev
            append ctl "let a = 1.62 - v(g$k)\necho \"@@ vgs_$k \$&a\"\nlet a = v(g$k)\necho \"@@ pin_$k \$&a\"\n"
            append ctl "let a = abs($m\[vth\])\necho \"@@ vth_$k \$&a\"\nlet a = abs($m\[vdsat\])\necho \"@@ vdsat_$k \$&a\"\n"
            append ctl "let a = $m\[gm\] / $m\[id\]\necho \"@@ gi_$k \$&a\"\n"
        }
        append d "$ctl.endc\n.end\n"
        set r [run lvt_${c}_$t $d]
        set row [format "%-8s" "$c$t"]
        foreach k {l s} {
            append row [format " %-36s" "[v $r vgs_$k %.3f] / [v $r vth_$k %.3f] / [v $r vdsat_$k %.3f] / [v $r gi_$k %.2f] / [v $r pin_$k %.3f]"]
        }
        puts $row
    }
}
}
# ---- 9 the user's sink ----
if {[want 9]} {
puts "\n9 nfet_01v8 4/2 mirror at 10 uA: Vgs / Vdsat / gds/Id (1/V) / knee 1 % / knee 5 % (V)"
foreach c {tt ss ff sf fs} {
    foreach t {-40 27 125} {
        set d "* sink\n.lib $lib $c\n.temp $t\nvvdd vdd 0 1.8\nib vdd g 10u\n"
        append d "Xd g g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2\nXc dr g 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2\nvdr dr 0 0.5\n"
        append d ".control\nop\nlet a = v(g)\necho \"@@ vgs \$&a\"\nset vg = \"\$&a\"\n"
        append d "let a = @m.xd.msky130_fd_pr__nfet_01v8\[vdsat\]\necho \"@@ vdsat \$&a\"\n"
        append d "dc vdr 0 1.2 0.001\nlet i1 = -i(vdr)\nmeas dc ia find i1 at=\$vg\n"
        append d "let gp = \$vg + 0.2\nset gps = \"\$&gp\"\nmeas dc ib find i1 at=\$gps\n"
        append d "let slope = (ib - ia) / 0.2\nlet dev = i1 / (ia + slope * (v(dr) - \$vg))\n"
        append d "meas dc k1 find v(dr) when dev=0.99 cross=1\nmeas dc k5 find v(dr) when dev=0.95 cross=1\n"
        append d "let a = slope / ia\necho \"@@ gdsid \$&a\"\necho \"@@ k1 \$&k1\"\necho \"@@ k5 \$&k5\"\n.endc\n.end\n"
        set r [run sink_${c}_$t $d]
        puts [format "%-8s %s / %s / %s / %s / %s" $c$t [v $r vgs %.3f] [v $r vdsat %.3f] [v $r gdsid %.4f] [v $r k1 %.3f] [v $r k5 %.3f]]
    }
}
}
# ---- 10 low-Vt Monte Carlo ----
if {[want 10]} {
set n 200
set d "* mm lvt\n.lib $lib tt_mm\n.temp 27\nvvdd vdd 0 1.8\n"
append d "Xc gc gc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=5\nic gc 0 10u\n"
append d "Xr gr gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=5\nir gr 0 10u\nXo od gr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=5\nvo od 0 1.05\n"
append d ".control\nsetseed 7\nlet run = 0\nwhile run < $n\n  reset\n  op\n"
append d "  let c = v(gc)\n  let o = i(vo) * 1e6\n  echo \"@@mc \$&c \$&o\"\n  destroy all\n  let run = run + 1\nend\n.endc\n.end\n"
ix::spit [file join $out mm_lvt.spice] $d
catch {exec ngspice -b [file join $out mm_lvt.spice] 2>@1} log
ix::spit [file join $out mm_lvt.log] $log
set cc {}; set oo {}
foreach line [split $log \n] { if {[regexp {^@@mc (\S+) (\S+)} $line -> c o]} { lappend cc $c; lappend oo $o } }
proc sd2 {l} {
    set m [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}]; set s 0
    foreach x $l { set s [expr {$s + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($s / ([llength $l] - 1))}]]
}
puts "\n10 tt_mm 27 C, low Vt 14/5, [llength $cc] draws (setseed 7)"
if {[llength $cc] < $n} { incr bad; puts "MISSING draws" } else {
    lassign [sd2 $cc] m s
    puts [format "diode sigma(Vgs) %.3f mV (Pelgrom with the kit's 10.89 mV um: %.3f mV)" [expr {$s * 1e3}] [expr {10.89 / sqrt(70)}]]
    lassign [sd2 $oo] m s
    puts [format "mirror copy (ref and copy drawn): I %.3f uA, sigma(I)/I = %.2f %% -> single device %.2f %%" $m [expr {100 * $s / $m}] [expr {100 * $s / $m / sqrt(2)}]]
}
}
# ---- 11 the M6 unit: low-Vt source, reference through the replica switch ----
if {[want 11]} {
set ML @m.xu.xmcs.msky130_fd_pr__pfet_01v8_lvt
puts "\n11 M6 unit at 10 uA, OUTP = 0.62 V: V(IREF), Vds ref / unit, source Vdsat, gds/Id, NS, I_unit, compliance, Rout"
puts [format "%-7s %5s | %6s %6s %6s %6s %7s %6s | %7s %6s | %6s %5s %7s" \
    corner VDD V_IREF Vdsref Vds Vdsat gds/Id NS I_unit Vout_c ro_src gmro_s R_u]
foreach ct {{tt 27} {ss -40} {sf -40} {fs -40} {ss 125} {ff -40} {ff 125} {fs 125}} {
    lassign $ct c t
    foreach vdd {1.62 1.8 1.98} {
        set d "* unit m6\n.lib $lib $c\n.temp $t\n.include $unit\nvvdd vdd 0 $vdd\n"
        append d "XMREF nsr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=5\nXMRS vbp 0 nsr vdd sky130_fd_pr__pfet_01v8 $rswl\n"
        append d "iref vbp 0 10u\ndfl 0 vbp dfloor\n.model dfloor d\nvd d 0 $vdd\nXU vdd 0 vbp d outp outn ixsteer_unit\nvop outp 0 0.62\nvon outn 0 0\n"
        append d ".control\nop\n"
        append d "let a = v(vbp)\necho \"@@ viref \$&a\"\nlet a = $vdd - v(nsr)\necho \"@@ vdsr \$&a\"\n"
        append d "let a = $vdd - v(xu.ns)\necho \"@@ vds \$&a\"\nlet a = v(xu.ns)\necho \"@@ ns \$&a\"\n"
        append d "let a = abs($ML\[vdsat\])\necho \"@@ vdsat \$&a\"\nlet a = $ML\[gds\] / abs($ML\[id\])\necho \"@@ gi \$&a\"\n"
        append d "let a = 1 / $ML\[gds\]\necho \"@@ ro \$&a\"\n"
        append d "let a = ($S\[gm\] + $S\[gmbs\]) / $S\[gds\]\necho \"@@ gmro \$&a\"\n"
        append d "let a = (1 / $ML\[gds\]) * (1 + ($S\[gm\] + $S\[gmbs\]) / $S\[gds\]) + 1 / $S\[gds\]\necho \"@@ ru \$&a\"\n"
        append d "dc vop 0.62 $vdd 0.002\n"
        append d "let iu = i(vop)\nlet drop = iu\[0\] * (1 - 0.5 / 31)\nlet a = iu\[0\] * 1e6\necho \"@@ iu0 \$&a\"\n"
        append d "meas dc vc find v(outp) when iu=\$&drop fall=1\necho \"@@ vcomp \$&vc\"\n"
        append d ".endc\n.end\n"
        set r [run m6unit_${c}_${t}_$vdd $d]
        set ro [v $r ro]; set ru [v $r ru]
        if {$ro ne "MISSING"} { set ro [format %.2fM [expr {$ro / 1e6}]] }
        if {$ru ne "MISSING"} { set ru [format %.1fM [expr {$ru / 1e6}]] }
        puts [format "%-7s %5s | %6s %6s %6s %6s %7s %6s | %7s %6s | %6s %5s %7s" \
            $c$t $vdd [v $r viref %.3f] [v $r vdsr %.3f] [v $r vds %.3f] [v $r vdsat %.3f] [v $r gi %.4f] \
            [v $r ns %.3f] [v $r iu0 %.3f] [v $r vcomp %.3f] $ro [v $r gmro %.2f] $ru]
    }
}
}
if {$bad} { puts stderr "FAIL: $bad values missing (see build/hand/*.log)"; exit 1 }
