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
if {$bad} { exit 1 }
puts "PASS metrics: linearity, planted DNL step, ideal SNDR, RC settling"
