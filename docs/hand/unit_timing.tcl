# docs/hand/unit_timing.tcl -- when does a unit switch? (docs/hand_analysis.md
# section 13.3). One unit fed by its reference (as in netlist/ixsteer.spice),
# OUTP and OUTN held at 0.3 V by ammeters, D driven by a linear ramp of
# EDGE ps rising at 1 ns and falling at 11 ns. The effective switching
# instant of each output current is the time of an ideal step with the same
# charge: rising D, OUTP: t_r = 1 ns + integral (I - I_P) dt / I; falling D:
# t_f = 11 ns + integral I_P dt / I (both from the ramp's start). delta =
# t_r - t_f is the unit's rise/fall timing difference: at a carry step the
# units whose D rises and those whose D falls switch delta apart, and the
# glitch impulse is about (units that swap) x I x R x delta.
# Also the trip point Vm of the input inverter MI1 (DC, D where DB = VDD/2).
#   tclsh docs/hand/unit_timing.tcl ?-edges {30 300}? ?-jobs 3?
# Prints, per design (the M1 driver sizes and the current netlist) and edge,
# delta over the 15 corners x 1.62/1.8/1.98 V (min, max, where) and Vm.
source [file join [file dirname [info script]] .. .. flow common.tcl]
source [file join [file dirname [info script]] .. .. flow jobs.tcl]
array set opt [ix::opts {-edges {30 300} -jobs 3} "tclsh docs/hand/unit_timing.tcl ?-edges {30 300}? ?-jobs N?"]
ix::need ngspice
set out [file join $ix::root build hand timing]
file mkdir $out
set unit [ix::slurp [file join $ix::root blocks ixsteer netlist ixsteer_unit.spice]]
# the M1 driver: MI1 p 1/0.15, n 0.5/0.15 (a copy with the sizes changed)
set m1 $unit
foreach {re sub} {{(XMI1P [^\n]*)w=\S+ } {\1w=1 } {(XMI1N [^\n]*)w=\S+ } {\1w=0.5 }} {
    if {![regsub $re $m1 $sub m1]} { ix::die "no MI1 device in netlist/ixsteer_unit.spice" }
}
ix::spit [file join $out unit_m1.spice] $m1
ix::spit [file join $out unit_now.spice] $unit

proc deck {uf c t v e} {
    set ramp [expr {$e * 1e-12}]
    return "* unit switching instant
.lib [ix::models] $c
.temp $t
.include $uf
vvdd vdd 0 $v
iiref iref 0 10u
XMREF NSR IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=5
XMRS IREF 0 NSR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
vd d 0 pwl(0 0 1n 0 [expr {1e-9 + $ramp}] $v 11n $v [expr {11e-9 + $ramp}] 0)
XU vdd 0 iref d op on ixsteer_unit
vop op 0 0.3
von on 0 0.3
.control
tran 2p 21n
let ip = -i(vop)
meas tran ifin find ip at=10.9n
meas tran qr integ ip from=1n to=11n
meas tran qf integ ip from=11n to=21n
let dt = (10n - qr/ifin - qf/ifin) * 1e12
echo \"@@ delta $&dt\"
echo \"@@end\"
quit
.endc
.end
"
}
# trip point of MI1: DC sweep of D, the D at which DB crosses VDD/2
proc trip {uf c t v} {
    return "* MI1 trip point
.lib [ix::models] $c
.temp $t
.include $uf
vvdd vdd 0 $v
vb vbp 0 [expr {$v - 1.0}]
vd d 0 0
XU vdd 0 vbp d op on ixsteer_unit
vop op 0 0.3
von on 0 0.3
.control
dc vd 0 $v 0.002
meas dc vm when v(xu.db)=[expr {$v / 2.0}]
echo \"@@ vm $&vm\"
echo \"@@end\"
quit
.endc
.end
"
}

set corners {}
foreach c {tt ss ff sf fs} { foreach t {-40 27 125} { lappend corners [list $c $t] } }
set jobs {}
foreach d {m1 now} {
    set uf [file join $out unit_$d.spice]
    foreach ct $corners {
        lassign $ct c t
        foreach v {1.62 1.8 1.98} {
            foreach e $opt(-edges) {
                set dir [file join $out ${d}_${c}_${t}_${v}_$e]
                file mkdir $dir
                ix::spit [file join $dir deck.spice] [deck $uf $c $t $v $e]
                lappend jobs [list "$d $c $t $v $e" $dir]
            }
            set dir [file join $out ${d}_${c}_${t}_${v}_trip]
            file mkdir $dir
            ix::spit [file join $dir deck.spice] [trip $uf $c $t $v]
            lappend jobs [list "$d $c $t $v trip" $dir]
        }
    }
}
puts "unit timing: [llength $jobs] runs"
mcjobs::run $jobs $opt(-jobs)
set bad 0
proc val {dir key} {
    set log [ix::slurp [file join $dir ngspice.log]]
    if {[regexp "@@ $key (\\S+)" $log -> v] && [string is double -strict $v]} { return $v }
    incr ::bad
    return {}
}
foreach d {m1 now} {
    puts "\n== [expr {$d eq {m1} ? {M1 driver (MI1 p 1, n 0.5)} : {current netlist}}]"
    foreach e [concat $opt(-edges) trip] {
        set lo {}; set hi {}
        foreach ct $corners {
            lassign $ct c t
            foreach v {1.62 1.8 1.98} {
                set x [val [file join $out ${d}_${c}_${t}_${v}_$e] [expr {$e eq {trip} ? {vm} : {delta}}]]
                if {$x eq {}} { puts "  MISSING $c $t $v $e"; continue }
                if {$e eq "trip"} { set x [expr {$x / $v}] }
                if {$lo eq {} || $x < [lindex $lo 0]} { set lo [list $x "$c $t $v"] }
                if {$hi eq {} || $x > [lindex $hi 0]} { set hi [list $x "$c $t $v"] }
            }
        }
        if {$e eq "trip"} {
            puts [format "  MI1 trip point Vm/VDD: %.3f (%s) .. %.3f (%s)" {*}$lo {*}$hi]
        } else {
            puts [format "  edge %4d ps: delta %6.1f ps (%s) .. %6.1f ps (%s)" $e {*}$lo {*}$hi]
        }
    }
}
if {$bad} { puts "FAIL unit_timing: $bad value(s) missing"; exit 1 }
puts "PASS unit_timing"
