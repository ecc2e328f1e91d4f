#!/usr/bin/env tclsh
# tests/test_ixsteer_audit.tcl -- the bench set-up audit (flow/char/audit.tcl,
# held by flow/check.tcl) catches runs that do not simulate what their
# name says. On ixsteer, the iref bench at ss 125 (one operating point per
# supply: the cheapest deck that still carries the fixture, the
# stimulus and the model witness):
#   good        the run as the flow writes it: every set-up item holds
#   lib_tt      the deck loads the typical models under the name ss 125
#   temp        the deck runs at 27 C under the name ss 125
#   ext_sch     the "extracted" view run on a netlist without parasitics
#   cload_half  the fixture's load capacitance halved
#   period      the stimulus at 25 MS/s instead of 50
#   witness     (no simulation) the deck's text names ss but the witness
#               drew the typical currents
#   part_lib    (no simulation) a corner run in parts, one of which loaded
#               the typical models and drew their currents
#   mc_lib      (no simulation) a Monte Carlo deck of ss_mm 125 that loaded
#               tt_mm (the Monte Carlo's DC decks are held without witness)
# Each planted run must fail the set-up check naming what is wrong; a
# planted run that does not complete is an error, never a catch.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow common.tcl]
source [ix::tool audit.tcl]
source [ix::tool spec.tcl]
set work [ix::bld tests audit]
file delete -force $work
set nfail 0
proc check {name ok detail} {
    global nfail
    puts "[expr {$ok ? {PASS} : {FAIL}}] audit.$name: $detail"
    if {!$ok} { incr nfail }
}
# characterise view at ss 125 into out (iref bench); returns the run dir
proc char {out view dut args} {
    if {[catch {exec tclsh [ix::tool run_corners.tcl] -view $view -dut $dut -set short -benches iref \
            -corners {{ss 125}} -out $out -jobs 1 {*}$args 2>@1} msg]} { error "run did not complete: $msg" }
    return [file join $out $view ss_125]
}
# rerun ngspice on an edited deck of a run, then recollect its rows
proc rerun {out view} {
    set dir [file join $out $view ss_125]
    exec sh -c "cd [list $dir] && ngspice -b deck.spice > ngspice.log 2>&1; echo \$? > ngspice.rc"
    exec tclsh [ix::tool run_corners.tcl] -view $view -set short -corners {{ss 125}} -out $out -collect 1 -dut [ix::bnet]
}
# the set-up verdict of flow/check.tcl on a run: {exit-code line}
proc held {out view} {
    set rc [catch {exec tclsh [ix::tool check.tcl] -results [file join $out results.tsv] -views $view \
        -set short -corners {{ss 125}} -dut {} 2>@1} text]
    set line [lsearch -inline -regexp [split $text \n] "^setup $view\\s"]
    return [list $rc $line]
}
proc expect_fail {name out view pattern} {
    lassign [held $out $view] rc line
    check $name [expr {$rc == 1 && [string match "*FAIL*" $line] && [regexp -- $pattern $line]}] \
        "[string range $line 0 300]"
}
proc edit {path map} { ix::spit $path [string map $map [ix::slurp $path]] }

set sch [ix::bnet]
# good
set g [file join $work good]
char $g sch $sch
lassign [held $g sch] rc line
check good [expr {[string match "* pass *" $line]}] $line

# the typical models under the corner's name (the .lib line of the deck)
set a [file join $work lib_tt]
set d [char $a sch $sch]
edit [file join $d deck.spice] [list "sky130.lib.spice ss\n" "sky130.lib.spice tt\n"]
rerun $a sch
expect_fail lib_tt $a sch {model section 'tt', not 'ss'.*witness drew}

# another temperature under the corner's name
set a [file join $work temp]
set d [char $a sch $sch]
edit [file join $d deck.spice] [list ".temp 125\n" ".temp 27\n"]
rerun $a sch
expect_fail temp $a sch {\.temp '27', not 125.*witness drew}

# the extracted view on a netlist without parasitics (the schematic)
set a [file join $work ext_sch]
char $a ext $sch
expect_fail ext_sch $a ext {holds 0 R elements.*not an extraction}

# the fixture's load capacitance halved (a patched copy of bench/)
set a [file join $work cload_half]
set bd [file join $work bench_cload]
file delete -force $bd; file copy [file join $root bench] $bd
edit [file join $bd fixture.spice] [list "Cp outp 0 1p" "Cp outp 0 0.5p"]
char $a sch $sch -benchdir $bd
expect_fail cload_half $a sch {OUTP load capacitance '5e-13'}

# the stimulus at half the rate: every time point of the data doubled
set a [file join $work period]
set d [char $a sch $sch]
set f [file join $d tr_stim.spice]
set txt [ix::slurp $f]
while {[regexp -indices {(\d\.\d+e[-+]\d+)} $txt m]} {
    set v [string range $txt {*}$m]
    set txt [string replace $txt {*}$m [format %.5E [expr {2 * $v}]]]
}
ix::spit $f [string map {E e} $txt]
rerun $a sch
expect_fail period $a sch {data update period \(ns\) '40'}

# the witness alone: the deck's text names ss, the currents are typical
set s [dict create]
foreach line [split [ix::slurp [file join $g results.tsv]] \n] {
    lassign [split $line \t] v c t m val
    if {$m ne ""} { dict set s $m $val }
}
set tt [audit::reference tt 125]
set s [dict merge $s [list setup_wit_n [dict get $tt n] setup_wit_p [dict get $tt p]]]
set why [audit::hold sch ss 125 $s $spec::conditions {}]
check witness [expr {[llength $why] == 2 && [string match "*witness drew*" [lindex $why 0]]}] [join $why "; "]

# a corner run in parts (flow/char/deck.tcl, deck::parts), one of which
# loaded the typical models (its deck and its witness): the parts are
# held one by one, never the first alone
set a [file join $work part_lib ss_125]
file delete -force $a
foreach pn {main tr_1v8} {
    file mkdir [file join $a part_$pn]
    foreach f {deck.spice ngspice.log tr_stim.spice} { file copy [file join $g sch ss_125 $f] [file join $a part_$pn $f] }
}
edit [file join $a part_tr_1v8 deck.spice] [list "sky130.lib.spice ss\n" "sky130.lib.spice tt\n"]
set lf [file join $a part_tr_1v8 ngspice.log]
set txt [ix::slurp $lf]
foreach k {n p} { regsub -all -line "^@@audit wit_$k \\S+" $txt "@@audit wit_$k [dict get $tt $k]" txt }
ix::spit $lf $txt
set why [audit::hold sch ss 125 [dict merge $s [audit::of_run $a]] $spec::conditions {}]
check part_lib [expr {[llength $why] == 3 && [string match "*model section 'ss|tt', not 'ss'*" [lindex $why 0]] && [string match "*parts of the run drew different n witness*" [lindex $why 1]]}] [join $why "; "]

set m [dict merge $s {setup_lib tt_mm setup_temp 125}]
set why [audit::hold mc ss_mm 125 $m $spec::conditions {} {witness cload period edge clk_period clk_edge supplies}]
check mc_lib [expr {[llength $why] == 1 && [string match "*model section 'tt_mm', not 'ss_mm'*" [lindex $why 0]]}] [join $why "; "]

puts "test_audit: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
