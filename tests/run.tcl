#!/usr/bin/env tclsh
# tests/run.tcl -- the CI short form (make test). Runs every step, keeps
# going after a failure, and ends with the line "N passed, N failed".
# Each step is a command that prints PASS/FAIL and exits 0/1; its full
# output goes to build/test/<name>.log.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set logdir [file join build test]
file mkdir $logdir

# name  command   (short set: tt 27, ss 125, ff -40)
set steps {
    setup          {make setup}
    lint           {make lint}
    unit_lint      {tclsh tests/test_lint.tcl}
    unit_check     {tclsh tests/test_check.tcl}
    unit_metrics   {tclsh tests/test_metrics.tcl}
    unit_pinorder  {tclsh tests/test_pinorder.tcl}
    unit_coupling  {tclsh tests/test_coupling.tcl}
    unit_replica   {tclsh tests/test_replica.tcl}
    unit_pexcmp    {tclsh tests/test_pexcompare.tcl}
    unit_mcstats   {tclsh tests/test_mc_stats.tcl}
    broken_netlist {tclsh tests/test_broken_netlist.tcl}
    centroid       {tclsh tests/centroid.tcl}
    layout         {make layout}
    drc            {make drc}
    lvs            {make lvs}
    wellcheck      {make wellcheck}
    extract        {make extract}
    pinorder       {make pinorder}
    coupling       {make coupling}
    lef            {make lef}
    rcfull         {make rcfull}
    extraction_doc {tclsh flow/extraction_doc.tcl -check 1}
    kpex_quick     {tclsh flow/kpex_flow.tcl -quick 1 -cell ixsteer -gds build/layout/ixsteer.gds -sch netlist/ixsteer.spice -rc build/layout/rc/ixsteer_rc.spice -out build/kpex_quick}
    char_sch       {make char-sch SET=short}
    char_ext       {make char-ext SET=short}
    mc_short       {tclsh flow/mc.tcl -runs 10 -seed 1 -short 1 -jobs 3 -yield_min 10}
    mc_repro       {tclsh tests/test_mc_repro.tcl -ref build/mc}
    mc_draws       {tclsh tests/test_mc_draws.tcl}
    mc_models      {tclsh tests/test_mc_models.tcl}
    mc_ext_short   {tclsh flow/mc.tcl -view ext -runs 10 -seed 1 -short 1 -jobs 3}
    mc_fault       {tclsh tests/test_mc_fault.tcl}
    spec_check     {make check SET=short}
    faults         {make faults}
    views          {tclsh tests/test_views.tcl}
    datasheet      {tclsh tests/test_datasheet.tcl}
}
set only [lindex $argv 0]
set pass 0; set fail 0; set t00 [clock seconds]
foreach {name cmd} $steps {
    if {$only ne "" && ![string match $only $name]} continue
    set t0 [clock seconds]
    set first [lindex $cmd 1]
    if {[lindex $cmd 0] eq "tclsh" && ![file exists $first]} {
        set rc 1; set out "test script $first does not exist"
    } else {
        set rc [catch {exec {*}$cmd 2>@1} out]
    }
    set f [open [file join $logdir $name.log] w]; puts $f $out; close $f
    set dt [expr {[clock seconds] - $t0}]
    if {$rc} {
        incr fail
        set why [lrange [lsearch -all -inline -regexp [split $out \n] {FAIL|rror}] end-2 end]
        if {$why eq ""} { set why [lrange [split $out \n] end-2 end] }
        puts [format "FAIL %-15s %4d s  %s" $name $dt [join $why " | "]]
    } else {
        incr pass
        puts [format "PASS %-15s %4d s" $name $dt]
    }
    if {$name eq "spec_check"} { puts $out }
}
puts "total [expr {[clock seconds] - $t00}] s"
set f [open [file join $logdir summary.txt] w]; puts $f "$pass passed, $fail failed"; close $f
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
