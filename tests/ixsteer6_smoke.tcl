#!/usr/bin/env tclsh
# tests/ixsteer6_smoke.tcl ?RC? -- clocked smoke run of ixsteer6, tt 27 C,
# schematic (blocks/ixsteer6/netlist/ixsteer6.spice) and extracted view
# (RC, default build/ixsteer6/layout/rc/ixsteer6_rc.spice; flow/extract.tcl
# --cell ixsteer6): IREF 10 uA, OUTP/OUTN held at 0.9 V, CLK 50 MHz
# (20 ns, 100 ps edges), the codes 0, 21, 42, 63, 31, 32 applied one per
# period (D changes at the falling edge); each I(OUTP), I(OUTN) is read
# 2 ns before the next rising edge and must be within 10 % of code x 5 uA
# (I(OUTN): (63 - code) x 5 uA; 1 uA floor at code 0/63).
# Not a spec row: the benches and the spec table of ixsteer6 are the
# designer's; this shows that the extracted layout works as drawn.
source [file join [file dirname [info script]] .. flow jobs.tcl]
set root $ix::root
set rc [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build ixsteer6 layout rc ixsteer6_rc.spice]}]
set sch [file join $root blocks ixsteer6 netlist ixsteer6.spice]
foreach f [list $rc $sch] { if {![file exists $f]} { ix::die "missing $f" } }
set codes {0 21 42 63 31 32}
proc pwl {bit} {
    # D bit of each code, changing at the falling clock edge (10 ns into each period)
    set s "0 0"
    set t 0.0
    foreach c $::codes {
        set v [expr {(($c >> $bit) & 1) ? 1.8 : 0}]
        lappend s "[format %.3fn [expr {$t + 10.0}]] [lindex $s end end]" "[format %.3fn [expr {$t + 10.1}]] $v"
        set t [expr {$t + 20.0}]
    }
    return [join $s " "]
}
set jobs {}
foreach {view net} [list sch $sch ext $rc] {
    set dir [file join $root build ixsteer6 smoke $view]
    file mkdir $dir
    set d "* ixsteer6 clocked smoke ($view)\n.lib [ix::models] tt\n.include [file normalize $net]\n.temp 27\n.option klu\n"
    append d "VDD VDD 0 1.8\nVSS VSS 0 0\nII IREF 0 10u\nVP OUTP 0 0.9\nVN OUTN 0 0.9\n"
    append d "VCK CLK 0 PULSE(0 1.8 20n 100p 100p 9.9n 20n)\n"
    for {set b 0} {$b < 6} {incr b} { append d "VD$b D$b 0 PWL([pwl $b])\n" }
    append d "X1 VDD VSS IREF CLK D0 D1 D2 D3 D4 D5 OUTP OUTN ixsteer6\n"
    append d ".control\ntran 20p [expr {20*[llength $codes] + 20}]n\n"
    set k 0
    foreach c $codes {
        # rising edge k+1 at 20 (k+1) ns samples the code set at 10 + 20 k ns
        set t [expr {20.0*($k+2) - 2.0}]
        append d "meas tran ip$k find i(vp) at=${t}n\nmeas tran in$k find i(vn) at=${t}n\n"
        append d "echo \"@@ ip$k \$&ip$k\"\necho \"@@ in$k \$&in$k\"\n"
        incr k
    }
    append d "echo \"@@end\"\n.endc\n.end\n"
    ix::spit [file join $dir deck.spice] $d
    lappend jobs [list $view $dir]
}
set res [mcjobs::run $jobs 2]
set bad 0
foreach j $jobs {
    lassign $j view dir
    set log [ix::slurp [file join $dir ngspice.log]]
    set why [ix::log_problems $log [lindex [dict get $res $view] 0]]
    if {[llength $why]} { puts "FAIL ixsteer6_smoke: $view run: [join $why {; }]"; incr bad; continue }
    set k 0
    foreach c $codes {
        foreach {key want} [list ip$k [expr {$c*5e-6}] in$k [expr {(63-$c)*5e-6}]] {
            if {![regexp -line "^@@ $key (\\S+)" $log -> v] || ![string is double -strict $v]} {
                puts "FAIL ixsteer6_smoke: $view $key missing"; incr bad; continue
            }
            set ok [expr {abs($v - $want) <= max(0.1*$want, 1e-6)}]
            puts [format "%-3s code %2d %-3s %8.2f uA (want %6.1f) %s" $view $c [string range $key 0 1] [expr {$v*1e6}] [expr {$want*1e6}] [expr {$ok ? "ok" : "FAIL"}]]
            if {!$ok} { incr bad }
        }
        incr k
    }
}
if {$bad} { ix::die "$bad value(s) off or missing" }
puts "PASS ixsteer6_smoke: schematic and extracted view follow the clocked codes within 10 %"
