#!/usr/bin/env tclsh
# flow/kpex/kpex_flow.tcl -- `make kpex`: Magic against klayout-pex on one block.
#   tclsh flow/kpex/kpex_flow.tcl -cell CELL -gds GDS -sch SCHEM.spice -rc MAGIC_RC.spice
#        [-out build/kpex] [-doc docs/extraction_compare.md] [-explain FILE]
#        [-form full|short] [-jobs 3] [-corners {{tt 27} {ss 125} {ff -40}}]
# Steps (each prints PASS/FAIL; the first FAIL stops the flow):
#  1. kpex 2.5D extraction of the GDS and conversion (flow/kpex/kpex.tcl)
#  2. pin order of the kpex netlist against the schematic (flow/phys/pinorder.tcl)
#     -- before any bench uses it, like the Magic netlist
#  3. Magic capacitance-only extraction of the same GDS (the comparison's
#     middle column: Magic's capacitance model without extresist)
#  4. every bench at the corners on the Magic netlist (view ext) and on the
#     kpex netlist (view kpex), into OUT/char/results.tsv (not build/char:
#     the sign-off results stay untouched)
#  5. the checker on the kpex view (its report goes into the document)
#  6. the comparison document (flow/kpex/pexcompare.tcl)
# -quick 1 (make test): kpex with a 1 um halo instead of the technology's
# 8 um (4x faster; capacitances then are not the ones compared), pin order,
# the device comparison, and the kpex view's DC transfer at tt 27, 1.8 V
# through the checker (static rows). It guards the plumbing and the device list; the comparison
# itself is `make kpex`.
# Nothing here knows the number of bits: the cell, its netlists and its
# explanation file are parameters.
source [file join [file dirname [info script]] .. common.tcl]

array set opt [list -cell {} -gds {} -sch {} -rc {} -out build/kpex -doc {} -explain {} \
    -form full -jobs 3 -corners $ix::corners_short -mode CC -halo {} -quick 0]
array set opt [ix::opts [array get opt] "tclsh flow/kpex/kpex_flow.tcl -option value ... (see the header)"]
foreach k {-cell -gds -sch -rc} {
    if {$opt($k) eq ""} { ix::die "kpex_flow.tcl: $k missing" }
}
set cell $opt(-cell)
set out [file normalize $opt(-out)]
if {$opt(-doc) eq ""} { set opt(-doc) [ix::bpath extraction_compare.md] }
# the block's explanations of the differences (written by hand after a
# first comparison); a block without one yet has every difference
# unexplained, and pexcompare fails on each
if {$opt(-explain) eq "" && [file exists [ix::bpath pex_explain.tcl]]} { set opt(-explain) [ix::bpath pex_explain.tcl] }
file mkdir $out
set flow [file join $ix::root flow]
set times {}

proc step {name args} {
    set t0 [clock milliseconds]
    set rc [catch {exec tclsh {*}$args 2>@1} o]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    ix::spit [file join $::out log $name.log] "$o\n"
    set last [lindex [split [string trim $o] \n] end]
    if {$rc} {
        puts [format "FAIL %-12s %6.1f s  %s" $name $dt $last]
        puts "FAIL kpex flow: step $name (log $::out/log/$name.log)"
        exit 1
    }
    puts [format "PASS %-12s %6.1f s  %s" $name $dt $last]
    return $dt
}

set knet [file join $out ${cell}_kpex.spice]
if {$opt(-quick)} {
    set t00 [clock seconds]
    step kpex [ix::tool kpex.tcl] -gds $opt(-gds) -cell $cell -sch $opt(-sch) -out $out -mode CC -halo 1
    step pinorder [ix::tool pinorder.tcl] $opt(-sch) $knet $cell
    step devices [ix::tool pexcompare.tcl] -only devices -cell $cell -magic $opt(-rc) -kpex $knet \
        -explain $opt(-explain) -out [file join $out devices.md]
    set char [file join $out char]
    # CI: the DC transfer at 1.8 V holds the static rows on the kpex view;
    # the dynamic rows of the kpex view are make kpex's (a clocked block's
    # transient costs minutes per supply)
    step char_kpex [ix::tool run_corners.tcl] -view kpex -dut $knet -set short -form short \
        -corners {{tt 27}} -out $char -jobs 1 -benches dc_transfer -dcsup 1.8
    step check_kpex [ix::tool check.tcl] -results [file join $char results.tsv] -views kpex \
        -set short -corners {{tt 27}} -metrics {lsb_ua fs_ua dnl_lsb inl_lsb offset_lsb gain_err_pct} \
        -report [file join $out check_kpex.txt]
    puts "PASS kpex quick form ([expr {[clock seconds] - $t00}] s)"
    exit 0
}
set tk [step kpex [ix::tool kpex.tcl] -gds $opt(-gds) -cell $cell -sch $opt(-sch) -out $out -mode $opt(-mode) -halo $opt(-halo)]
step pinorder [ix::tool pinorder.tcl] $opt(-sch) $knet $cell
set tm [step magic_c [ix::tool extract.tcl] --nores --nosmoke --cell $cell $opt(-gds) [file join $out magic_c]]
set cnet [file join $out magic_c ${cell}_rc.spice]
step pinorder_c [ix::tool pinorder.tcl] $opt(-sch) $cnet $cell
step pinorder_rc [ix::tool pinorder.tcl] $opt(-sch) $opt(-rc) $cell
# the sign-off Magic R+C extraction time (make extract), measured here too
set tr [step magic_rc [ix::tool extract.tcl] --cell $cell $opt(-gds) [file join $out magic_rc]]
set char [file join $out char]
set te [step char_ext [ix::tool run_corners.tcl] -view ext -dut $opt(-rc) -set short -form $opt(-form) \
    -corners $opt(-corners) -out $char -jobs $opt(-jobs)]
# the kpex netlist without its capacitors below Magic's `ext2spice cthresh`
# (0.1 fF, flow/phys/magic_rc.tcl): shows how much of a figure's difference is
# the many small couplings Magic leaves out, not the capacitance model
source [ix::tool pexnet.tcl]
set cth 0.1
set tnet [file join $out ${cell}_kpex_cth.spice]
set kept {}; set dropped 0
foreach line [split [ix::slurp $knet] \n] {
    if {[regexp -nocase {^c\S*\s+\S+\s+\S+\s+(\S+)} $line -> v] && [pexnet::num $v] < $cth * 1e-15} { incr dropped; continue }
    lappend kept $line
}
ix::spit $tnet "* kpex netlist without its [set dropped] capacitors below $cth fF (flow/kpex/kpex_flow.tcl)\n[join $kept \n]\n"
step pinorder_th [ix::tool pinorder.tcl] $opt(-sch) $tnet $cell
set tc [step char_extc [ix::tool run_corners.tcl] -view extc -dut $cnet -set short -form $opt(-form) \
    -corners $opt(-corners) -out $char -jobs $opt(-jobs)]
set tkc [step char_kpex [ix::tool run_corners.tcl] -view kpex -dut $knet -set short -form $opt(-form) \
    -corners $opt(-corners) -out $char -jobs $opt(-jobs)]
step char_kpexth [ix::tool run_corners.tcl] -view kpexth -dut $tnet -set short -form $opt(-form) \
    -corners $opt(-corners) -out $char -jobs $opt(-jobs)
# the checker's verdict on the kpex view goes into the document; a failing
# row is a finding the comparison must show, and it fails `make kpex`
set crc [catch {exec tclsh [ix::tool check.tcl] -results [file join $char results.tsv] -views kpex \
    -set short -corners $opt(-corners) -report [file join $out check_kpex.txt] 2>@1} co]
set tf [format %.0f [string trim [ix::slurp [file join $out time.txt]]]]
ix::spit [file join $out times.tsv] [join [list \
    [join [list "extraction time (this run)" [format "%.0f s R+C (extract + extresist + ext2spice), %.0f s C only" $tr $tm] "$tf s ($opt(-mode) mode)"] \t] \
    [join [list "benches at [llength $opt(-corners)] corners, $opt(-form) form, $opt(-jobs) jobs" [format "%.0f s (R+C), %.0f s (C only)" $te $tc] [format "%.0f s" $tkc]] \t] \
    ] \n]\n
set prc [catch {exec tclsh [ix::tool pexcompare.tcl] -cell $cell -magic $opt(-rc) \
    -magicc [file join $out magic_c ${cell}_rc.spice] -kpex $knet -char [file join $char results.tsv] \
    -corners $opt(-corners) -explain $opt(-explain) -check [file join $out check_kpex.txt] \
    -times [file join $out times.tsv] -out $opt(-doc) 2>@1} po]
puts $po
if {$crc} { puts "FAIL kpex view fails the spec check (see $out/check_kpex.txt)"; exit 1 }
if {$prc} { exit 1 }
puts "PASS kpex flow: $opt(-doc)"
