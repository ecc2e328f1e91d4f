#!/usr/bin/env tclsh
# tests/test_views.tcl -- hand-over views (issue M5): the symbol, its xschem
# bench and the Verilog model must pass flow/views/views.tcl, and planted faults
# (symbol pins swapped, model bit order reversed, a clocked block's model
# not waiting for the clock, stale parameters, missing characterisation)
# must make it FAIL. One PASS/FAIL line per case; exit 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root flow common.tcl]
set work [ix::bld tests views]
set cell [ix::b subckt]; set vdir [ix::bpath views]
set nb [ix::b bits]
file delete -force $work
file mkdir $work
set nfail 0

# run flow/views/views.tcl with args; returns {exitcode output}
proc views {args} {
    set rc [catch {exec tclsh flow/views/views.tcl {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [lindex [dict get $opts -errorcode] 0]
        set code [expr {$ec eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : 99}]
    } else { set code 0 }
    return [list $code $out]
}
proc check {name ok detail} {
    global nfail
    puts "[expr {$ok ? {PASS} : {FAIL}}] $name${detail}"
    if {!$ok} { incr nfail }
}
proc has {out line} { expr {[string first $line $out] >= 0} }

# 1. the real views pass
set t0 [clock seconds]
lassign [views -out [file join $work good]] code out
puts $out
check views.good [expr {$code == 0 && [has $out "PASS sym.op"] && [has $out "PASS model.icarus"]}] \
    " (exit $code, [expr {[clock seconds] - $t0}] s)"

# 2. symbol with OUTP/OUTN pins swapped in the pin order
set d [file join $work swapsym]; file mkdir $d
set lines [split [read [set f [open $vdir/$cell.sym]]] \n]; close $f
set ip [lsearch -regexp $lines {^B 5 .*name=OUTP}]
set in [lsearch -regexp $lines {^B 5 .*name=OUTN}]
set a [lindex $lines $ip]; lset lines $ip [lindex $lines $in]; lset lines $in $a
set f [open [file join $d $cell.sym] w]; puts -nonewline $f [join $lines \n]; close $f
lassign [views -only sym -symdir $d -out [file join $work swapsym_out]] code out
check views.fault.swapped_pins [expr {$code == 1 && [has $out "FAIL sym.pins"] && [has $out "FAIL sym.xline"]}] \
    " (exit $code; must report FAIL sym.pins and sym.xline)"

# 3. model with the D bus bit-reversed (the MSB taken as LSB)
set m [file join $work ${cell}_bitrev.v]
set f [open $vdir/$cell.v]; set src [read $f]; close $f
set rev "{[join [lmap i [lsearch -all [lrepeat $nb x] x] {string cat D\[$i\]}] ,]}"
set n [regsub -all {(ip_of|in_of)\(D\)} $src "\\1($rev)" src]
set f [open $m w]; puts -nonewline $f $src; close $f
lassign [views -only model -model $m -out [file join $work bitrev_out]] code out
check views.fault.bit_order [expr {$n == 2 && $code == 1 && [has $out "FAIL model.icarus"]}] \
    " (exit $code, $n substitutions; must report FAIL model.icarus)"

# 3b. clocked block: a model that follows D without waiting for the clock
# edge (the sampling event widened from the rising edge of the clock pin to
# any change of D) must fail the bench's "previous code until the edge" check
set clk [ix::b clock]
if {$clk ne ""} {
    set m [file join $work ${cell}_noclk.v]
    set f [open $vdir/$cell.v]; set src [read $f]; close $f
    set n [regsub -all "@\\(posedge $clk\\)" $src "@(D or posedge $clk)" src]
    set f [open $m w]; puts -nonewline $f $src; close $f
    lassign [views -only model -model $m -out [file join $work noclk_out]] code out
    check views.fault.unclocked [expr {$n >= 1 && $code == 1 && [has $out "FAIL model.icarus"]}] \
        " (exit $code, $n substitution(s); must report FAIL model.icarus)"
}

# 4. model whose committed parameter block is stale (one INL value changed)
set m [file join $work ${cell}_stale.v]
set f [open $vdir/$cell.v]; set src [read $f]; close $f
set n [regsub "($nb'd[expr {[ix::b ncodes] / 2}]: ix_inlp = )(-?)0\\." $src {\1\21.} src]
set f [open $m w]; puts -nonewline $f $src; close $f
lassign [views -only model -model $m -out [file join $work stale_out]] code out
check views.fault.stale_params [expr {$n == 1 && $code == 1 && [has $out "FAIL model.params"]}] \
    " (exit $code, $n substitution; must report FAIL model.params)"

# 5. no characterisation results: FAIL, never a silent pass
lassign [views -only model -char [file join $work nochar] -out [file join $work nochar_out]] code out
check views.missing_inputs [expr {$code == 1 && [has $out "FAIL model.inputs"]}] \
    " (exit $code; must report FAIL model.inputs)"

puts "test_views: [expr {$nfail ? "FAIL ($nfail)" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
