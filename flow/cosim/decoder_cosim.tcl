#!/usr/bin/env tclsh
# flow/cosim/decoder_cosim.tcl -- the block's Verilog decoder alone in
# ngspice's d_cosim (Verilator model built by vlnggen), all codes, against
# its Icarus results and the block's one expected-output file
# (descriptor: cosim decoder, icarus_tb, expected).
#   tclsh flow/cosim/decoder_cosim.tcl ?-block NAME? ?-plant LINE:CODE?
#   -plant  the d_cosim model is built from a patched copy of the decoder
#           (output LINE inverted at CODE, in build/): must FAIL naming CODE
# Stimulus: every code for 10 ns, data edges 200 ps (ideal PWL sources:
# bench only) -> adc_bridge (threshold VDD/2, 1 ps) -> d_cosim (delay=1p) ->
# dac_bridge (0 / VDD); each output is read 1 ns before the next code:
# "1" above 0.8 VDD, "0" below 0.2 VDD, else "?". No transistor in the
# deck: no model library. Icarus runs the committed decoder with the
# block's decoder testbench (its "@@dec <code> <outputs>" lines).
# Results in build/<block>/cosim/decoder[_plant_...]/.
source [file join [file dirname [info script]] .. jobs.tcl]
source [file join [file dirname [info script]] cosim_env.tcl]
source [file join [file dirname [info script]] deckcheck.tcl]
set usage "tclsh flow/cosim/decoder_cosim.tcl ?-block NAME? ?-plant LINE:CODE?"
set o [ix::opts {-plant ""} $usage]
set why [ix::takes cosim]
if {$why ne ""} { ix::die "block $ix::block has no co-simulation: $why" }
set plant [dict get $o -plant]
if {$plant ne "" && ![regexp {^(\w+):(\d+)$} $plant -> pline pcode]} { ix::usage $usage "bad -plant '$plant' (e.g. T5:37)" }
ix::need ngspice iverilog vvp
set t00 [clock seconds]
set cs [ix::b cosim]
lassign [dict get $cs decoder] dfile dmod
set dsrc [ix::bpath $dfile]
set ncodes [ix::b ncodes]; set bits [ix::b bits]
set vdd 1.8; set T 10e-9; set edge 200e-12

# the expected file: "# code <names>" header, then "<code> <values>" rows
proc expected {path ncodes} {
    set cols {}; set e [dict create]; set n 0
    foreach line [split [ix::slurp $path] \n] {
        incr n
        if {[regexp {^#\s*code\s+(.*)$} $line -> names]} { set cols [regexp -all -inline {\S+} $names]; continue }
        if {[regexp {^\s*(#|$)} $line]} continue
        set w [regexp -all -inline {\S+} $line]
        if {![llength $cols] || [llength $w] != [llength $cols] + 1} { ix::die "$path:$n: not a row of '# code <outputs>'" }
        dict set e [lindex $w 0] [lrange $w 1 end]
    }
    for {set c 0} {$c < $ncodes} {incr c} { if {![dict exists $e $c]} { ix::die "$path: no row for code $c" } }
    return [list $cols $e]
}
set expfile [file join $ix::root [dict get $cs expected]]
lassign [expected $expfile $ncodes] cols exp

# ---- Icarus: the committed decoder through its testbench -------------------
set out [ix::bld cosim decoder[expr {$plant eq "" ? "" : "_plant_${pline}_$pcode"}]]
file delete -force $out; file mkdir $out
set tb [file join $ix::root [dict get $cs icarus_tb]]
set vfiles [lmap f [dict get $cs verilog] {ix::bpath $f}]
if {[catch {exec iverilog -g2012 -o [file join $out icarus.vvp] $tb {*}$vfiles 2>@1} e]} { ix::die "iverilog failed: [string trim $e]" }
if {[catch {exec vvp -n [file join $out icarus.vvp] 2>@1} ilog]} { ix::die "vvp failed: [lindex [split $ilog \n] end]" }
ix::spit [file join $out icarus.log] $ilog
set ica [dict create]
foreach l [split $ilog \n] {
    if {[regexp {^@@dec (\d+) (.*)$} $l -> c rest]} { dict set ica $c [regexp -all -inline {\S+} $rest] }
}
if {[dict size $ica] != $ncodes} { ix::die "Icarus gave [dict size $ica] decoder rows, expected $ncodes (see [file join $out icarus.log])" }

# ---- the d_cosim model of the decoder alone ------------------------------------
set src $dsrc; set vname decoder
if {$plant ne ""} {
    set src [cosimenv::plant $dsrc [file join $out src] $pline $pcode $bits]
    set vname decoder_plant_${pline}_$pcode
}
set model [cosimenv::build [ix::bld cosim model $vname] $dmod [list $src]]
set ins [dict get $model inputs]; set outs [dict get $model outputs]
set want_in {}; for {set b 0} {$b < $bits} {incr b} { lappend want_in D$b }
if {[lsort $ins] ne [lsort $want_in]} { ix::die "$dmod inputs are $ins, expected $want_in" }
if {[lsort $outs] ne [lsort $cols]} { ix::die "$dmod outputs are $outs, the expected file has $cols" }

# ---- deck ----------------------------------------------------------------------
proc pwl {b} {
    global T edge vdd ncodes
    set prev 0; set pts [list 0 0]
    for {set c 1} {$c < $ncodes} {incr c} {
        set bit [expr {($c >> $b) & 1}]
        if {$bit != $prev} {
            set t0 [expr {$c * $T}]
            lappend pts [format %.5e $t0] [expr {$prev * $vdd}] [format %.5e [expr {$t0 + $edge}]] [expr {$bit * $vdd}]
            set prev $bit
        }
    }
    return "pwl([join $pts { }])"
}
set d "* $dmod alone in d_cosim -- written by flow/cosim/decoder_cosim.tcl (block $ix::block)\n"
append d "* ideal data drivers (bench only)\n"
foreach p $ins { append d "v[string tolower $p] [string tolower $p] 0 [pwl [string range $p 1 end]]\n" }
append d "* analog -> digital at VDD/2; adc_bridge's default delay is 1 ns: 1 ps\n"
append d "aadc \[[join [lmap p $ins {string tolower $p}] { }]\] \[[join [lmap p $ins {string cat [string tolower $p] _d}] { }]\] ix_adc\n"
append d ".model ix_adc adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)\n"
append d "* the one d_cosim instance of the deck; delay=1p (the default is 1 ns;\n* 1 ps is the smallest it takes: outputs follow the inputs at once)\n"
append d "adec \[[join [lmap p $ins {string cat [string tolower $p] _d}] { }]\] \[[join [lmap p $outs {string cat [string tolower $p] _d}] { }]\] null ix_dec\n"
append d ".model ix_dec d_cosim simulation=\"[dict get $model so]\" delay=1p\n"
append d "adac \[[join [lmap p $outs {string cat [string tolower $p] _d}] { }]\] \[[join [lmap p $outs {string tolower $p}] { }]\] ix_dac\n"
append d ".model ix_dac dac_bridge(out_low=0 out_high=$vdd out_undef=[expr {$vdd / 2}] t_rise=100p t_fall=100p)\n"
foreach p $outs { append d "r[string tolower $p] [string tolower $p] 0 100k\n" }
append d ".control\nset wr_singlescale\nset wr_vecnames\ntran 10p [format %.5e [expr {$ncodes * $T}]] 0 100p\n"
append d "wrdata wave.txt [join [lmap p $cols {string cat v( [string tolower $p] )}] { }]\necho \"@@end\"\n.endc\n.end\n"
set deck [file join $out deck.spice]
ix::spit $deck $d
set why [cdeck::check $deck]
if {$why ne ""} { ix::die "generated deck: $why" }
set rcs [mcjobs::run [list [list decoder $out]] 1]
set log [ix::slurp [file join $out ngspice.log]]
set why [ix::log_problems $log [lindex [dict get $rcs decoder] 0]]
if {[llength $why]} { ix::die "d_cosim run: [join $why {; }] (see [file join $out ngspice.log])" }

# ---- sample, compare ----------------------------------------------------------
set f [open [file join $out wave.txt]]; gets $f
set rows {}
while {[gets $f line] >= 0} {
    set w [regexp -all -inline {\S+} $line]
    if {[llength $w] == [llength $cols] + 1} { lappend rows $w }
}
close $f
if {[llength $rows] < $ncodes} { ix::die "d_cosim run: no or short waveform" }
set got [dict create]; set i 0
for {set c 0} {$c < $ncodes} {incr c} {
    set ts [expr {($c + 1) * $T - 1e-9}]
    while {$i < [llength $rows] - 1 && [lindex $rows [expr {$i + 1}] 0] <= $ts} { incr i }
    set r [lindex $rows $i]; set v {}
    foreach k [lrange $r 1 end] { lappend v [expr {$k > 0.8 * $vdd ? 1 : ($k < 0.2 * $vdd ? 0 : "?")}] }
    dict set got $c $v
}
set err {}
for {set c 0} {$c < $ncodes} {incr c} {
    foreach name $cols g [dict get $got $c] e [dict get $exp $c] i [dict get $ica $c] {
        if {$g ne $e} { lappend err "code $c: line $name = $g in d_cosim, expected $e ([file tail $expfile])" }
        if {$g ne $i} { lappend err "code $c: line $name = $g in d_cosim, $i in Icarus" }
    }
}
# Icarus itself against the expected file (the same file, one truth)
set ierr 0
for {set c 0} {$c < $ncodes} {incr c} { if {[dict get $ica $c] ne [dict get $exp $c]} { incr ierr } }
if {$ierr} { ix::die "Icarus disagrees with [file tail $expfile] at $ierr code(s): run tests/test_ixsteer6_decoder.tcl" }
set rep ""
for {set c 0} {$c < $ncodes} {incr c} { append rep "$c [dict get $got $c]\n" }
ix::spit [file join $out result.txt] "# d_cosim outputs per code: code $cols\n$rep"
set dt [expr {[clock seconds] - $t00}]
if {[llength $err]} {
    set s [join [lrange $err 0 3] "; "]
    if {[llength $err] > 4} { append s "; ... [expr {[llength $err] - 4}] more" }
    ix::die "$dmod in d_cosim ($vname): [llength $err] mismatch(es): $s"
}
puts "PASS decoder_cosim: $dmod in d_cosim (Verilator, delay=1p) matches Icarus and [file tail $expfile] on all $ncodes codes x [llength $cols] lines ($dt s)"
