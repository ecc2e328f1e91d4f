#!/usr/bin/env tclsh
# flow/views/views.tcl -- check the hand-over views of a block (issue M5);
# <cell> = the block's subckt, files in blocks/<block>/views/.
#   tclsh flow/views/views.tcl [-only {sym model}] [-view sch] [-char DIR]
#                        [-out DIR] [-symdir DIR] [-model FILE.v] [-update 0|1]
#   -symdir / -model: check another symbol / model instead of the block's
#   views/ (the tests feed planted faults through these and expect FAIL)
# sym:   netlist <cell>_tb.sch headless with xschem, check that the
#        instance's pins follow the block's .subckt (symbol pin names and
#        netlisted nodes), simulate it in ngspice and hold the operating
#        point (code 21) against the LSB limits.
# model: generate the parameter block of the model (from results.tsv + the
#        tt 27 log) into build/<block>/views/<cell>_params.gen.vh and compare
#        it with the block committed inside <cell>.v (between the "generated
#        parameters" marker lines: the model compiles by itself,
#        `iverilog -g2012 <cell>.v`); -update 1 rewrites that block.
#        Write <cell>_meas.vh (raw per-code currents) and run the Icarus
#        bench <cell>_tb.v against the committed model: every code within
#        TOL_LSB.
# One PASS/FAIL line per check; exit 1 on any FAIL.
source [file join [file dirname [info script]] .. common.tcl]
source [file join [file dirname [info script]] .. char metrics.tcl]
source [ix::tool spec.tcl]

array set opt [ix::opts [list -only {sym model} -view sch -char [ix::bld char] -out [ix::bld views] -symdir {} -model {} -update 0] \
    "tclsh flow/views/views.tcl ?-only {sym model}? ?-view sch|ext? ?-char DIR? ?-out DIR? ?-symdir DIR? ?-model FILE.v? ?-update 0|1?"]
foreach s $opt(-only) { if {$s ni {sym model}} { ix::usage "tclsh flow/views/views.tcl ?-only {sym model}? ..." "unknown step '$s'" } }
set out [file normalize $opt(-out)]
set symdir [file normalize [expr {$opt(-symdir) eq "" ? [ix::bpath views] : $opt(-symdir)}]]
set cell [ix::b subckt]
set model [file normalize [expr {$opt(-model) eq "" ? [ix::bpath views $cell.v] : $opt(-model)}]]
set char [file normalize $opt(-char)]
file mkdir $out
set nfail 0
proc verdict {ok name msg} {
    global nfail
    puts "[expr {$ok ? {PASS} : {FAIL}}] $name: $msg"
    if {!$ok} { incr nfail }
}
set TOL_LSB 0.01   ;# model vs measured, per code (see docs/datasheet.md)
set CODE 21        ;# the code applied by the block's views/<cell>_tb.sch

# pins of ".subckt NAME ..." in a SPICE file (continuation lines joined)
proc subckt_pins {path name} {
    regsub -all {\n\+} [ix::slurp $path] { } text
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $w 0] .subckt] && [lindex $w 1] eq $name} {
            set pins {}
            foreach p [lrange $w 2 end] { if {[string first = $p] < 0} { lappend pins $p } }
            return $pins
        }
    }
    return {}
}

# pin names of an xschem symbol, in file order (= netlist order)
proc sym_pins {path} {
    set pins {}
    foreach line [split [ix::slurp $path] \n] {
        if {[regexp {^B 5 .*\{.*name=(\S+)} $line -> n]} { lappend pins $n }
    }
    return $pins
}

proc get {dict key} { expr {[dict exists $dict $key] ? [dict get $dict $key] : {}} }

# ------------------------------------------------------------------ symbol
proc step_sym {} {
    global out CODE symdir cell
    ix::need xschem ngspice
    set pdk [ix::pdk]
    set spice [ix::bnet]
    set want [subckt_pins $spice $cell]
    if {![llength $want]} { verdict 0 sym.subckt "no .subckt $cell in $spice"; return }
    set have [sym_pins [file join $symdir $cell.sym]]
    verdict [expr {$have eq $want}] sym.pins "symbol {$have} vs .subckt {$want}"

    # rc: the kit's xschemrc plus this project's views/ on the library path
    set rc [file join $out xschemrc]
    ix::spit $rc "source [file join $pdk sky130A libs.tech xschem xschemrc]\nset XSCHEM_LIBRARY_PATH $symdir:\$XSCHEM_LIBRARY_PATH\n"
    set net [file join $out ${cell}_tb.spice]
    file delete -force $net
    set rcode [catch {exec xschem -n -s -q -x --rcfile $rc -o $out \
        [ix::bpath views ${cell}_tb.sch] 2>@1} xlog]
    ix::spit [file join $out xschem.log] $xlog
    if {$rcode || ![file exists $net]} {
        verdict 0 sym.netlist "xschem did not write $net (see [file join $out xschem.log])"; return
    }
    set text [ix::slurp $net]
    if {[string match {*IS MISSING*} $text]} {
        verdict 0 sym.netlist "xschem could not find a symbol (IS MISSING in $net)"; return
    }
    # the X line of the DUT: nodes must sit on the pin named in the same
    # position of the .subckt (the bench labels each pin with its own name,
    # VSS with ground 0)
    set xl {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $w 0]] && [lindex $w end] eq $cell} { lappend xl $w }
    }
    if {[llength $xl] != 1} { verdict 0 sym.xline "expected one X line ending in $cell, found [llength $xl]"; return }
    set nodes [lrange [lindex $xl 0] 1 end-1]
    set exp {}
    foreach p $want { lappend exp [expr {$p eq "VSS" ? "0" : $p}] }
    verdict [expr {$nodes eq $exp}] sym.xline "netlisted {$nodes}, expected {$exp}"
    set inc [regexp -line -inline {^\.include\s+(\S+)} $text]
    set incf [lindex $inc 1]
    verdict [expr {$incf ne {} && [file normalize $incf] eq [file normalize $spice]}] \
        sym.include "spice_sym_def includes '$incf'"

    # simulate
    set t0 [clock milliseconds]
    set rcode [catch {exec sh -c "cd [list $out] && OMP_NUM_THREADS=1 exec ngspice -b ${cell}_tb.spice" 2>@1} slog]
    ix::spit [file join $out ngspice.log] $slog
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    if {![regexp -line {^@@op (\S+) (\S+) (\S+) (\S+)} $slog -> ip in idd vop]} {
        verdict 0 sym.sim "no @@op line in [file join $out ngspice.log] (ngspice rc $rcode)"; return
    }
    set why [ix::log_problems $slog 0 0]
    if {[llength $why]} { verdict 0 sym.sim "ngspice [lindex $why 0]"; return }
    # hold the currents (nA) against the LSB spec row scaled to the code
    set r {}
    foreach row $spec::rows { if {[dict get $row metric] eq "lsb_ua"} { set r $row } }
    if {$r eq {}} { verdict 0 sym.op "no lsb_ua row in blocks/<block>/spec.tcl"; return }
    set lo [expr {[dict get $r min] * 1e3}]; set hi [expr {[dict get $r max] * 1e3}]
    set lsbp [expr {$ip / $CODE}]; set lsbn [expr {$in / ([ix::b fscode] - $CODE)}]
    set ok [expr {$lsbp >= $lo && $lsbp <= $hi && $lsbn >= $lo && $lsbn <= $hi}]
    verdict $ok sym.op [format "code %d: I(OUTP) %.2f uA (%.3f uA/LSB), I(OUTN) %.2f uA (%.3f uA/LSB), limits %.1f..%.1f uA/LSB, %.1f s" \
        $CODE [expr {$ip/1e3}] [expr {$lsbp/1e3}] [expr {$in/1e3}] [expr {$lsbn/1e3}] [expr {$lo/1e3}] [expr {$hi/1e3}] $dt]
    # current balance: supply = outputs + the reference (+ leakage)
    set ir [expr {[ix::b iref] * 1e9}]
    set bal [expr {($idd - $ip - $in - $ir) / $idd}]
    verdict [expr {abs($bal) < 0.01}] sym.kcl [format "I(VDD) %.2f uA vs outputs + IREF %.2f uA (%.3f %%)" \
        [expr {$idd/1e3}] [expr {($ip + $in + $ir)/1e3}] [expr {$bal*100}]]
}

# ------------------------------------------------------------------ model
proc fmt {x} { format %.10e $x }

# the generated-parameter block of a model file: returns it, or with new
# text replaces it in the file (returns 1 when done)
proc model_block {path {new {}}} {
    set b "// ---- generated parameters begin (flow/views/views.tcl) ----\n"
    set e "// ---- generated parameters end ----\n"
    set t [ix::slurp $path]
    set i [string first $b $t]; set j [string first $e $t]
    if {$i < 0 || $j < $i} { return [expr {$new eq "" ? "" : 0}] }
    set i2 [expr {$i + [string length $b]}]
    if {$new eq ""} { return [string range $t $i2 [expr {$j - 1}]] }
    ix::spit $path "[string range $t 0 [expr {$i2 - 1}]]$new[string range $t $j end]"
    return 1
}
# committed parameter block vs the regenerated text: same words, and each
# number equal within its tolerance. A block is stale when a value differs
# from the regenerated one by more than 2 units of its last digit and, for
# the measured figures (INL per code, gain error, offset: in LSB or relative),
# by more than 1e-4. The model is held to TOL_LSB (0.01 LSB) against the
# measured currents; 1e-4 is 1/100 of that, and the transient of a clocked
# block moves these figures by ~1e-5 between machines (gain error 1.434e-3
# here, 1.425e-3 on the CI machine). IX_IREF and IX_LSB are the contract's
# exact values: 2 units of the last digit.
proc vh_compare {a text} {
    if {$a eq ""} { return [list 0 "no parameter block (run: tclsh flow/views/views.tcl -update 1)"] }
    set re {[-+]?\d+\.\d+(?:e[-+]?\d+)?}
    regsub -all $re $a # sa; regsub -all $re $text # sb
    if {$sa ne $sb} { return [list 0 "text differs (regenerate: tclsh flow/views/views.tcl -update 1)"] }
    set worst 0.0; set n 0
    foreach la [split $a \n] lb [split $text \n] {
        set floor [expr {[regexp {IX_IREF|IX_LSB\M} $la] ? 0.0 : 1e-4}]
        foreach x [regexp -all -inline $re $la] y [regexp -all -inline $re $lb] {
            incr n
            # one unit of the last digit: 10^-(decimals) x 10^exponent
            regexp {\.(\d+)(?:e([-+]?\d+))?$} $x -> dec ex
            if {$ex eq ""} { set ex 0 }
            set ulp [expr {10.0 ** (-[string length $dec] + [scan $ex %d])}]
            set tol [expr {max(2.0 * $ulp, $floor)}]
            set d [expr {abs($x - $y)}]
            set worst [expr {max($worst, $d / $tol)}]
            if {$d > $tol} { return [list 0 "value $x committed, $y regenerated (regenerate: tclsh flow/views/views.tcl -update 1)"] }
        }
    }
    return [list 1 [format "$n values equal (worst %.2f of the tolerance)" $worst]]
}

proc step_model {} {
    global out char opt TOL_LSB model cell
    set nc [ix::b ncodes]; set fs [ix::b fscode]; set nb [ix::b bits]
    ix::need iverilog vvp
    set view $opt(-view)
    set tsv [file join $char results.tsv]
    set log [file join $char $view tt_27 ngspice.log]
    foreach f [list $tsv $log] {
        if {![file exists $f]} { verdict 0 model.inputs "missing $f (run flow/char/run_corners.tcl -view $view)"; return }
    }
    set res [dict create]
    foreach line [split [ix::slurp $tsv] \n] {
        set f [split $line \t]
        if {[llength $f] == 5 && [lindex $f 0] eq $view && [lindex $f 1] eq "tt" && [lindex $f 2] eq "27"} {
            dict set res [lindex $f 3] [lindex $f 4]
        }
    }
    foreach m {run_ok lsb_ua gain_err_pct offset_lsb inl_lsb} {
        if {[get $res $m] eq {}} { verdict 0 model.inputs "$view tt 27 has no '$m' in $tsv"; return }
    }
    if {![get $res run_ok]} { verdict 0 model.inputs "$view tt 27 run failed"; return }
    lassign [metrics::parse_log [ix::slurp $log]] raw scalars
    set rows [metrics::codes_of $raw 1.8]
    if {$rows eq {}} { verdict 0 model.inputs "fewer than $nc codes at 1.8 V in $log"; return }
    set ip {}; set in {}
    foreach r $rows { lappend ip [lindex $r 1]; lappend in [lindex $r 2] }
    set linp [metrics::linearity $ip]
    # OUTN: endpoint fit from full scale (all units off OUTN) to code 0
    set inr [lreverse $in]
    set linn [metrics::linearity $inr]
    set lsbn [dict get $linn lsb]
    set iref [ix::b iref]; set lsbnom [ix::b lsb]

    # consistency of the two sources (tsv figures vs the raw log)
    set lsb [expr {[get $res lsb_ua] * 1e-6}]
    set d1 [expr {abs([dict get $linp lsb] - $lsb) / $lsb}]
    set d2 [expr {abs([metrics::maxabs [dict get $linp inl]] - [get $res inl_lsb])}]
    verdict [expr {$d1 < 1e-6 && $d2 < 1e-6}] model.sources \
        [format "results.tsv vs log: LSB rel. diff %.1e, max|INL| diff %.1e LSB" $d1 $d2]

    set p "// generated by flow/views/views.tcl from $view tt 27 C: results.tsv + ngspice.log\n// do not edit\n"
    # gain errors are relative to the block's nominal LSB (descriptor lsb:
    # IREF for ixsteer, IREF / 2 for ixsteer6), as results.tsv's gain_err_pct
    append p "localparam real IX_IREF        = [fmt $iref];\n"
    append p "localparam real IX_LSB         = [fmt $lsbnom];\n"
    append p "localparam real IX_GAIN_ERR    = [fmt [expr {[get $res gain_err_pct] / 100.0}]];\n"
    append p "localparam real IX_OFFSET_LSB  = [fmt [get $res offset_lsb]];\n"
    append p "localparam real IX_GAINN_ERR   = [fmt [expr {$lsbn / $lsbnom - 1}]];\n"
    append p "localparam real IX_OFFSETN_LSB = [fmt [expr {[lindex $in $fs] / $lsbn}]];\n"
    foreach {fn lin rev} [list ix_inlp $linp 0 ix_inln $linn 1] {
        append p "function real ${fn}(input \[[expr {$nb - 1}]:0\] k);\n    case (k)\n"
        for {set k 0} {$k < $nc} {incr k} {
            set v [lindex [dict get $lin inl] [expr {$rev ? $fs - $k : $k}]]
            append p "        $nb'd$k: $fn = [format %.6f $v];\n"
        }
        append p "        default: $fn = 0.0;\n    endcase\nendfunction\n"
    }
    ix::spit [file join $out ${cell}_params.gen.vh] $p
    if {$opt(-update)} {
        if {![model_block $model $p]} { verdict 0 model.params "no generated-parameter markers in $model"; return }
    }
    lassign [vh_compare [model_block $model] $p] same why
    verdict $same model.params "parameter block of [file tail $model] vs regenerated from $view tt 27: $why"

    set m "// generated by flow/views/views.tcl: measured currents, $view tt 27 C, VDD 1.8 V\n"
    append m "localparam real MEAS_LSB = [fmt $lsb];\nlocalparam real TOL_LSB = $TOL_LSB;\n"
    foreach {fn v} [list meas_ip $ip meas_in $in] {
        append m "function real ${fn}(input integer k);\n    case (k)\n"
        for {set k 0} {$k < $nc} {incr k} { append m "        $k: $fn = [fmt [lindex $v $k]];\n" }
        append m "        default: $fn = 0.0;\n    endcase\nendfunction\n"
    }
    ix::spit [file join $out ${cell}_meas.vh] $m

    set vvp [file join $out ${cell}_tb.vvp]
    file delete -force $vvp
    # the committed model with its parameters; the measured currents for
    # the bench from build/views
    if {[catch {exec iverilog -g2012 -Wall -I $out -o $vvp \
            $model [ix::bpath views ${cell}_tb.v] 2>@1} clog]} {
        verdict 0 model.compile $clog; return
    }
    catch {exec vvp -n $vvp 2>@1} vlog
    ix::spit [file join $out icarus.log] $vlog
    set worst 0.0
    set ncodes 0
    foreach line [split $vlog \n] {
        if {[regexp {^@@code (\d+) \S+ \S+ \S+ \S+ (\S+) (\S+)} $line -> k ep en]} {
            incr ncodes
            set worst [expr {max($worst, abs($ep), abs($en))}]
        }
    }
    if {![regexp -line {^@@verdict (PASS|FAIL) (\d+)} $vlog -> v nbad]} {
        verdict 0 model.icarus "no verdict line in [file join $out icarus.log]"; return
    }
    verdict [expr {$v eq "PASS" && $ncodes == $nc}] model.icarus \
        [format "%d codes, worst |model - measured| %.1e LSB (tolerance %g LSB), %s failing checks" \
            $ncodes $worst $TOL_LSB $nbad]
}

set t0 [clock milliseconds]
foreach s $opt(-only) {
    if {$s ni {sym model}} { ix::die "unknown step '$s' (sym, model)" }
    step_$s
}
puts [format "views: %s (%.1f s)" [expr {$nfail ? "FAIL, $nfail checks" : "PASS"}] \
    [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit [expr {$nfail ? 1 : 0}]
